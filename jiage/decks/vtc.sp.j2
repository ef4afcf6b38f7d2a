* {{ cell }} transfer curve, fresh and aged, at {{ corner }}
* ----------------------------------------------------------------------
*  vtc.sp.j2   input swept across the supply, both twins
* ----------------------------------------------------------------------

{% for line in models %}
{{ line }}
{% endfor %}
{% for dut in duts %}
.include {{ dut.netlist.name }}
{% endfor %}
.temp {{ temperature }}

* Supply and input, shared by both twins
Vdd vdd 0 {{ supply }}
Vin {{ pin }} 0 0

{% for dut in duts %}
* {{ dut.corner }}
X{{ dut.tag }} {{ dut.nodes | join(" ") }} {{ dut.subcircuit }}
{% endfor %}

.control
set wr_singlescale
set wr_vecnames
dc Vin 0 {{ supply }} {{ step }}
wrdata {{ wave }} v({{ pin }}){% for dut in duts %} v({{ dut.output }}){% endfor %}

.endc
.end
