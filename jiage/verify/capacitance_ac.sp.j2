* {{ cell }} {{ pin }} input capacitance by AC susceptance
* ----------------------------------------------------------------------
*  capacitance_ac.sp.j2   small-signal input current over the swing
* ----------------------------------------------------------------------

{% for line in models %}
{{ line }}
{% endfor %}
.include {{ netlist }}
.temp {{ temperature }}

* Supply and inputs
Vdd vdd 0 {{ supply }}
{% for side in sides %}
V{{ side }} {{ side }} 0 0
{% endfor %}
V{{ pin }} {{ pin }} 0 dc 0 ac {{ amplitude }}
Xdut {{ ports | join(" ") }} {{ cell }}

.control
{% for state in states %}
* side state {{ state.name }}
{% for side, level in state.levels.items() %}
alter V{{ side }} dc = {{ level }}
{% endfor %}
{% for level in levels %}
alter V{{ pin }} dc = {{ level.bias }}
ac lin 1 {{ frequency }} {{ frequency }}
let c{{ state.name }}_{{ level.name }} = -imag(i(V{{ pin }})) / (2 * pi * {{ frequency }} * {{ amplitude }})
print c{{ state.name }}_{{ level.name }}
{% endfor %}
{% endfor %}
.endc
.end
