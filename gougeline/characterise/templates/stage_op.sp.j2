* delay_stage operating point for the hand calculation, corner {{ corner.name }}
.lib cornerMOSlv.lib mos_{{ corner.process }}
.temp {{ corner.temp }}
.param vdd={{ corner.vdd }}

vdd vdd 0 {vdd}
vss vss 0 0
vi in 0 {vdd}
vctl ctl 0 {vdd}
vin vin 0 {{ vin }}
va a 0 {{ v_starved }}
vout out 0 {vdd/2}
vnext next 0 {vdd/2}

{% for device in devices -%}
X{{ device.name }} {{ device.drain }} {{ device.gate }} {{ device.source }} {{ device.bulk }} {{ device.model }} w={{ device.w }}u l={{ device.l }}u ng={{ device.ng }}
{% endfor %}
{%- for device in loads -%}
X{{ device.name }} {{ device.drain }} {{ device.gate }} {{ device.source }} {{ device.bulk }} {{ device.model }} w={{ device.w }}u l={{ device.l }}u ng={{ device.ng }}
{% endfor %}
.control
set num_threads=1
op
print -i(va)
{% for name, kind, quantity in probes -%}
print @n.x{{ name }}.n{{ kind }}[{{ quantity }}]
{% endfor -%}
quit
.endc
.end
