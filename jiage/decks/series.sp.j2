* {{ kit }} series resistance of the device models
* ----------------------------------------------------------------------
*  series.sp.j2   linear-region current with and without nrd, nrs
* ----------------------------------------------------------------------

{% for line in models %}
{{ line }}
{% endfor %}
.temp {{ temperature }}

* Each device has its own drain source, so that its current is printed alone
Vgp gp 0 {{ -supply }}
Vgn gn 0 {{ supply }}
{% for device in devices %}
V{{ device.name }} d{{ device.name }} 0 {{ device.drain }}
X{{ device.name }} d{{ device.name }} {{ device.gate }} 0 0 {{ device.model }} w={{ device.width }} l={{ device.length }}{{ " nrd=0 nrs=0" if not device.model_series }}
{% endfor %}

.control
op
{% for device in devices %}
let i_{{ device.name }} = i(V{{ device.name }})
print i_{{ device.name }}
{% endfor %}
.endc
.end
