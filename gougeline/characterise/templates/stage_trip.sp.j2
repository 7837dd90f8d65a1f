* delay_stage second-inverter switching threshold, corner {{ corner.name }}
.lib cornerMOSlv.lib mos_{{ corner.process }}
.temp {{ corner.temp }}
.param vdd={{ corner.vdd }}

vdd vdd 0 {vdd}
vss vss 0 0
va a 0 0

{% for device in devices -%}
X{{ device.name }} {{ device.drain }} {{ device.gate }} {{ device.source }} {{ device.bulk }} {{ device.model }} w={{ device.w }}u l={{ device.l }}u ng={{ device.ng }}
{% endfor %}
.control
set num_threads=1
dc va 0 {{ corner.vdd }} 0.001
meas dc vtrip when v(out)=v(a)
quit
.endc
.end
