* {{ cell }} {{ pin }} to {{ output }} supply energy over a full cycle
* ----------------------------------------------------------------------
*  energy_window.sp.j2   both edges in one supply charge integral
* ----------------------------------------------------------------------

{% for line in models %}
{{ line }}
{% endfor %}
.include {{ netlist }}
.temp {{ temperature }}

* Supply and inputs
Vdd vdd 0 {{ supply }}
{% for side, level in sides.items() %}
V{{ side }} {{ side }} 0 {{ level }}
{% endfor %}
V{{ pin }} {{ pin }} 0 dc 0 pwl({{ pwl | join(" ") }})
Xdut {{ ports | join(" ") }} {{ cell }}
{% for name in outputs %}
Cload_{{ name }} {{ name }} 0 {{ load }}
{% endfor %}

.control
* Leakage with the input low, then high
op
let low = i(Vdd)
print low
alter V{{ pin }} dc = {{ supply }}
op
let high = i(Vdd)
print high
alter V{{ pin }} dc = 0

* One whole cycle
tran {{ step }} {{ stop }} 0 {{ step }}
meas tran charge integ i(Vdd) from={{ start }} to={{ end }}
meas tran middle find v({{ output }}) at={{ fall }}
meas tran final find v({{ output }}) at={{ end }}
.endc
.end
