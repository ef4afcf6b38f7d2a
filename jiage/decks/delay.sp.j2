* {{ cell }} {{ pin }} delay, slew and energy over the grid
* ----------------------------------------------------------------------
*  delay.sp.j2   one input pin, every side state, slew and load
* ----------------------------------------------------------------------

{% for line in models %}
{{ line }}
{% endfor %}

* KLU, because this ngspice defaults to Sparse, which takes a third longer on
* the RC extractions and prints the same measures
.option klu

* No gmin stepping where Newton alone misses an operating point. On
* sg13g2_mux2_1 it failed at most points before source stepping found them,
* and took 40 % of a deck's CPU. Source stepping then goes in four fixed steps:
* ngspice's own adaptive stepping failed at 10 of the 16 operating points of a
* sg13g2_mux2_1 slow-corner deck and fell back to a transient operating point,
* about 1100 Newton iterations a point against 145, and took half the deck.
.option gminsteps=0 srcsteps=4
{% if options %}
* Integration tolerances of this cell, from the step sweep (jiage/parameters/step.toml)
.option {{ options }}
{% endif %}
{% for dut in duts %}
.include {{ dut.netlist.name }}
{% endfor %}
.temp {{ temperature }}

* Side inputs
{% for side in sides %}
V{{ side }} {{ side }} 0 0
{% endfor %}

{% for dut in duts %}
* {{ dut.corner }}: own supply and input source, so that its supply and input charge are its own
Vdd_{{ dut.tag }} vdd_{{ dut.tag }} 0 {{ supply }}
Vin_{{ dut.tag }} {{ pin }}_{{ dut.tag }} 0 pwl(0 0 1n 0)
X{{ dut.tag }} {{ dut.nodes | join(" ") }} {{ dut.subcircuit }}
{% for output in outputs %}
Cload_{{ output }}_{{ dut.tag }} {{ output }}_{{ dut.tag }} 0 1f
{% endfor %}

{% endfor %}
.control
set wr_singlescale
set wr_vecnames
{% for point in points %}
* point {{ point.name }}: slew {{ point.slew }} load {{ point.load }}
{% for side, level in point.state.items() %}
alter V{{ side }} dc = {{ level }}
{% endfor %}
{% for dut in duts %}
alter Cload_{{ point.output }}_{{ dut.tag }} = {{ point.load }}
{% for output in outputs if output != point.output %}
alter Cload_{{ output }}_{{ dut.tag }} = {{ point.other_load }}
{% endfor %}
alter @Vin_{{ dut.tag }}[pwl] = [ {{ point.pwl | join(" ") }} ]
{% endfor %}
tran {{ point.step }} {{ point.stop }} 0 {{ point.step }}
* Delay and transition are taken from these time points by jiage/waveform.py,
* with a cubic at each output crossing. Linear interpolation of the crossings
* left errors that do not cancel between an aged output and its fresh twin.
* The ld and ls measures below take the same crossings linearly, as a check.
wrdata {{ point.wave }}{% for dut in duts %} v({{ pin }}_{{ dut.tag }}) v({{ point.output }}_{{ dut.tag }}){% endfor %}

{% for dut in duts %}
{% for edge in point.edges %}
meas tran ld{{ point.name }}{{ edge.tag }}{{ dut.tag }} trig v({{ pin }}_{{ dut.tag }}) val={{ half }} {{ edge.input }}=1 targ v({{ point.output }}_{{ dut.tag }}) val={{ half }} {{ edge.output }}=1
meas tran ls{{ point.name }}{{ edge.tag }}{{ dut.tag }} trig v({{ point.output }}_{{ dut.tag }}) val={{ edge.slew_from }} {{ edge.output }}=1 targ v({{ point.output }}_{{ dut.tag }}) val={{ edge.slew_to }} {{ edge.output }}=1
meas tran q{{ point.name }}{{ edge.tag }}{{ dut.tag }} integ i(Vdd_{{ dut.tag }}) from={{ edge.start }} to={{ edge.end }}
meas tran v{{ point.name }}{{ edge.tag }}{{ dut.tag }} find v({{ point.output }}_{{ dut.tag }}) at={{ edge.end }}
meas tran c{{ point.name }}{{ edge.tag }}{{ dut.tag }} integ i(Vin_{{ dut.tag }}) from={{ edge.start }} to={{ edge.end }}
{% endfor %}
{% endfor %}
{% endfor %}
.endc
.end
