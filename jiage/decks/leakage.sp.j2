* {{ cell }} supply current with {{ state }}
* ----------------------------------------------------------------------
*  leakage.sp.j2   operating point of one input state
* ----------------------------------------------------------------------

{% for line in models %}
{{ line }}
{% endfor %}

* KLU, because this ngspice defaults to Sparse, which takes a third longer on
* the RC extractions and prints the same measures
.option klu

* gmin at 1e-15 instead of ngspice's 1e-12, because the RC extraction puts gmin
* from every one of its nodes to ground, and at 1e-12 that current is larger
* than the devices' own leakage
.option gmin={{ gmin }}
.include {{ netlist }}
.temp {{ temperature }}

* Supply and inputs
Vdd vdd 0 {{ supply }}
{% for pin, level in levels.items() %}
V{{ pin }} {{ pin }} 0 {{ level }}
{% endfor %}
Xdut {{ ports | join(" ") }} {{ cell }}

* The inputs' sources are read too, since a high input feeds gate leakage
.control
op
let leak = i(Vdd)
print leak
{% for pin in levels %}
let input_{{ pin }} = i(V{{ pin }})
print input_{{ pin }}
{% endfor %}
.endc
.end
