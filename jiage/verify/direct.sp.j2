* {{ cell }} {{ pin }} to {{ output }} ({{ state }}) {{ variant }} delay at the check points
* ----------------------------------------------------------------------
*  direct.sp.j2   fresh or aged netlist at fixed points
* ----------------------------------------------------------------------

{% for line in models %}
{{ line }}
{% endfor %}
.include {{ netlist }}
.temp {{ temperature }}

* Supply and side inputs
Vdd vdd 0 {{ supply }}
{% for side in sides %}
V{{ side.name }} {{ side.name }} 0 {{ side.level }}
{% endfor %}

* Input ramp and loads
Vin {{ pin }} 0 pwl(0 0 1n 0)
Xdut {{ ports | join(" ") }} {{ cell }}
{% for name in outputs %}
Cload_{{ name }} {{ name }} 0 1f
{% endfor %}

.control
{% for point in points %}

* point {{ point.index }}   slew {{ point.slew }}   load {{ point.load }}
alter @Vin[pwl] = [ {{ point.pwl | join(" ") }} ]
{% for name in outputs %}
alter Cload_{{ name }} = {{ point.load }}
{% endfor %}
tran {{ point.step }} {{ point.stop }} 0 {{ point.step }}
{% for edge in point.edges %}
meas tran delay{{ point.index }}{{ edge.tag }} trig v({{ pin }}) val={{ half }} {{ edge.input }}=1 targ v({{ output }}) val={{ half }} {{ edge.output }}=1
meas tran trans{{ point.index }}{{ edge.tag }} trig v({{ output }}) val={{ edge.begin }} {{ edge.output }}=1 targ v({{ output }}) val={{ edge.finish }} {{ edge.output }}=1
meas tran final{{ point.index }}{{ edge.tag }} find v({{ output }}) at={{ edge.end }}
{% endfor %}
{% endfor %}
.endc
.end
