{% from "calibration_devices.sp.j2" import instance -%}
* delay_stage with in high and the pull-up gate swept, corner {{ corner.name }}
.lib cornerMOSlv.lib mos_{{ corner.process }}
.temp {{ corner.temp }}

vdd vdd 0 {{ corner.vdd }}
vss vss 0 0
vi in 0 {{ corner.vdd }}
vctl ctl 0 {{ corner.vdd }}
vvin vin 0 {{ '%g' % vin }}
vpullup pullup 0 0

{% for device in devices -%}
{{ instance(device) }}
{% endfor %}
.control
set num_threads=1
save v(a) v(n2)
dc vpullup 0 {{ corner.vdd }} {{ '%g' % step }}
write {{ raw }}
quit
.endc
.end
