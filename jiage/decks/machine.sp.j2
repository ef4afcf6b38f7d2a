* reference deck: inverter chain at a fixed step
* ----------------------------------------------------------------------
*  machine.sp.j2   fixed load that measures the machine
* ----------------------------------------------------------------------

{% for line in models %}
{{ line }}
{% endfor %}
.temp 25

* Every value below is fixed, because the deck's CPU must stay comparable
* across commits. Changing it makes earlier machine records meaningless.
.param supply = 1.2
Vdd vdd 0 {supply}
Vin n0 0 pulse(0 {supply} 100p 50p 50p 0.95n 2n)

.subckt stage a y vdd
XP y a vdd vdd sg13_lv_pmos w=2u l=0.13u
XN y a 0 0 sg13_lv_nmos w=1u l=0.13u
Cw y 0 5f
.ends

{% for index in range(8) %}
X{{ index }} n{{ index }} n{{ index + 1 }} vdd stage
{% endfor %}

.control
tran 1p 3n 0 1p
meas tran chain trig v(n0) val=0.6 rise=2 targ v(n8) val=0.6 rise=2
.endc
.end
