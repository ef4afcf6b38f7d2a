* {{ cell }} supply current in every input state
* ----------------------------------------------------------------------
*  leakage.sp.j2   operating point per input vector
* ----------------------------------------------------------------------

{% for line in models %}
{{ line }}
{% endfor %}

* KLU, because this ngspice defaults to Sparse, which takes a third longer on
* the RC extractions and prints the same measures
.option klu
.include {{ netlist }}
.temp {{ temperature }}

* Supply and inputs
Vdd vdd 0 {{ supply }}
{% for pin in inputs %}
V{{ pin }} {{ pin }} 0 0
{% endfor %}
Xdut {{ ports | join(" ") }} {{ cell }}

.control
{% for vector in vectors %}
{% for pin, level in vector.levels.items() %}
alter V{{ pin }} dc = {{ level }}
{% endfor %}
op
let leak{{ vector.name }} = i(Vdd)
print leak{{ vector.name }}
{% endfor %}
.endc
.end
