* {{ cell }} PMOS bias in every input vector
* ----------------------------------------------------------------------
*  stress.sp.j2   operating point per vector at the stress supply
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
{% for bus in buses %}
Vbus_{{ bus }} bus_{{ bus }} 0 0
Rbus_{{ bus }} {{ bus }} bus_{{ bus }} 1k
{% endfor %}
Xdut {{ ports | join(" ") }} {{ cell }}

.control
{% for vector in vectors %}
* vector {{ vector.name }}
{% for pin, level in vector.levels.items() %}
alter V{{ pin }} dc = {{ level }}
{% endfor %}
op
{% for device in devices %}
let g{{ vector.name }}_{{ device.name }} = v({{ device.gate }})
let d{{ vector.name }}_{{ device.name }} = v({{ device.drain }})
let s{{ vector.name }}_{{ device.name }} = v({{ device.source }})
print g{{ vector.name }}_{{ device.name }} d{{ vector.name }}_{{ device.name }} s{{ vector.name }}_{{ device.name }}
{% endfor %}
{% endfor %}
.endc
.end
