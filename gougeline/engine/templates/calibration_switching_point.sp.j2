{% from "calibration_devices.sp.j2" import instance -%}
* delay_stage second inverter, DC transfer from a to out, corner {{ corner.name }}
.lib cornerMOSlv.lib mos_{{ corner.process }}
.temp {{ corner.temp }}

vdd vdd 0 {{ corner.vdd }}
vss vss 0 0
va a 0 0

{% for device in devices -%}
{{ instance(device) }}
{% endfor %}
.control
set num_threads=1
save v(a) v(out)
dc va 0 {{ corner.vdd }} {{ '%g' % step }}
write {{ raw }}
quit
.endc
.end
