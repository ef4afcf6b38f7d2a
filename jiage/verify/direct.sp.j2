* {{ cell }} {{ pin }} to {{ output }} ({{ state }}) delay at one check point
* ----------------------------------------------------------------------
*  direct.sp.j2   fresh and aged netlist side by side at one point
* ----------------------------------------------------------------------

{% for line in models %}
{{ line }}
{% endfor %}

* KLU, because this ngspice defaults to Sparse, which takes a third longer on
* the RC extractions and prints the same measures
.option klu
.include {{ netlist }}
.temp {{ temperature }}

* {{ aged.source }}
{{ aged.text }}

* Supply and side inputs, shared by both instances
Vdd vdd 0 {{ supply }}
{% for side in sides %}
V{{ side.name }} {{ side.name }} 0 {{ side.level }}
{% endfor %}

* Input ramp, the instances and their loads
Vin {{ pin }} 0 pwl(0 0 1n 0)
{% for dut in duts %}
X{{ dut.variant }} {{ dut.nodes | join(" ") }} {{ dut.subcircuit }}
{% for name in outputs %}
Cload_{{ name }}_{{ dut.variant }} {{ name }}_{{ dut.variant }} 0 1f
{% endfor %}
{% endfor %}

.control
{% for point in points %}

* run {{ point.index }}   slew {{ point.slew }}   load {{ point.load }}
{% for dut in duts %}
{% for name in outputs %}
alter Cload_{{ name }}_{{ dut.variant }} = {{ point.load }}
{% endfor %}
{% endfor %}
{% for edge in point.edges %}

* input {{ edge.input }}, output {{ edge.output }}, step {{ edge.step }}
alter @Vin[pwl] = [ {{ edge.pwl | join(" ") }} ]
tran {{ edge.step }} {{ edge.stop }} 0 {{ edge.step }}
{% for dut in duts %}
meas tran delay{{ point.index }}{{ edge.tag }}_{{ dut.variant }} trig v({{ pin }}) val={{ half }} {{ edge.input }}=1 targ v({{ output }}_{{ dut.variant }}) val={{ half }} {{ edge.output }}=1
meas tran trans{{ point.index }}{{ edge.tag }}_{{ dut.variant }} trig v({{ output }}_{{ dut.variant }}) val={{ edge.begin }} {{ edge.output }}=1 targ v({{ output }}_{{ dut.variant }}) val={{ edge.finish }} {{ edge.output }}=1
meas tran final{{ point.index }}{{ edge.tag }}_{{ dut.variant }} find v({{ output }}_{{ dut.variant }}) at={{ edge.end }}
{% endfor %}
{% endfor %}
{% endfor %}
.endc
.end
