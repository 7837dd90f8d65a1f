{% from "calibration_devices.sp.j2" import instance -%}
* delay_stage noise at node a, held at the second inverter's switching point, corner {{ corner.name }}
.lib cornerMOSlv.lib mos_{{ corner.process }}
.temp {{ corner.temp }}

vdd vdd 0 {{ corner.vdd }}
vss vss 0 0
vi in 0 {{ corner.vdd }}
vctl ctl 0 {{ corner.vdd }}
vvin vin 0 dc {{ '%g' % vin }} ac 1
vpullup pullup 0 {{ '%.6f' % pullup }}

{% for device in devices -%}
{{ instance(device) }}
{% endfor %}
.control
set num_threads=1
set appendwrite
* the summary argument makes ngspice keep each device's own noise sources
noise v(a) vvin dec {{ points_per_decade }} {{ '%g' % start }} {{ '%g' % stop }} 1
setplot noise1
write {{ raw }} onoise_spectrum inoise_spectrum{% for source in sources %} {{ source }}{% endfor %}

* a save list drops the noise vectors, so it comes after the noise analysis
save v(a) v(n2){% for quantity in quantities %} @n.x{{ starving.name }}.n{{ starving.model }}[{{ quantity }}]{% endfor %}

op
write {{ raw }}
quit
.endc
.end
