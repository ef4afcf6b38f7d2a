* {{ cell }} supply current of one state held in a transient
* ----------------------------------------------------------------------
*  leakage_tran.sp.j2   switch into the state, read the settled current
* ----------------------------------------------------------------------

{% for line in models %}
{{ line }}
{% endfor %}
.include {{ netlist }}
.temp {{ temperature }}

* Gear integration, because trapezoidal steps ring in i(Vdd) once the
* step grows over the hold, by far more than the leakage itself. gmin as
* in the product's leakage decks, so that both take the devices' current
* and not that of gmin from every node of the extraction.
.option method=gear abstol=1e-15 gmin={{ gmin }}

* Supply and inputs
Vdd vdd 0 {{ supply }}
{% for input in inputs %}
V{{ input.name }} {{ input.name }} 0 pwl(0 {{ input.initial }} {{ switch }} {{ input.initial }} {{ switched }} {{ input.final }})
{% endfor %}
Xdut {{ ports | join(" ") }} {{ cell }}

.control
tran {{ step }} {{ stop }} 0 {{ maximum_step }}
meas tran half find i(Vdd) at={{ half }}
meas tran held find i(Vdd) at={{ hold }}
{% for input in inputs %}
meas tran held_{{ input.name }} find i(V{{ input.name }}) at={{ hold }}
{% endfor %}
.endc
.end
