* {{ cell }} {{ pin }} delay, slew and energy over the grid
* ----------------------------------------------------------------------
*  delay.sp.j2   one input pin, every side state, slew and load
* ----------------------------------------------------------------------

{% for line in models %}
{{ line }}
{% endfor %}
.include {{ netlist }}
.temp {{ temperature }}

* Supplies and inputs
Vdd vdd 0 {{ supply }}
{% for side in sides %}
V{{ side }} {{ side }} 0 0
{% endfor %}
Vin {{ pin }} 0 pwl(0 0 1n 0)
Xdut {{ ports | join(" ") }} {{ cell }}
{% for output in outputs %}
Cload_{{ output }} {{ output }} 0 1f
{% endfor %}

.control
{% for point in points %}
* point {{ point.name }}: slew {{ point.slew }} load {{ point.load }}
{% for side, level in point.state.items() %}
alter V{{ side }} dc = {{ level }}
{% endfor %}
alter Cload_{{ point.output }} = {{ point.load }}
{% for output in outputs if output != point.output %}
alter Cload_{{ output }} = {{ point.other_load }}
{% endfor %}
alter @Vin[pwl] = [ {{ point.pwl | join(" ") }} ]
tran {{ point.step }} {{ point.stop }} 0 {{ point.step }}
{% for edge in point.edges %}
meas tran d{{ point.name }}{{ edge.tag }} trig v({{ pin }}) val={{ half }} {{ edge.input }}=1 targ v({{ point.output }}) val={{ half }} {{ edge.output }}=1
meas tran s{{ point.name }}{{ edge.tag }} trig v({{ point.output }}) val={{ edge.slew_from }} {{ edge.output }}=1 targ v({{ point.output }}) val={{ edge.slew_to }} {{ edge.output }}=1
meas tran q{{ point.name }}{{ edge.tag }} integ i(Vdd) from={{ edge.start }} to={{ edge.end }}
meas tran v{{ point.name }}{{ edge.tag }} find v({{ point.output }}) at={{ edge.end }}
meas tran c{{ point.name }}{{ edge.tag }} integ i(Vin) from={{ edge.start }} to={{ edge.end }}
{% endfor %}
{% endfor %}
.endc
.end
