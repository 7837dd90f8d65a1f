* operating point for a hand estimate, corner {{ corner.name }}
.lib cornerMOSlv.lib mos_{{ corner.process }}
.temp {{ corner.temp }}

vdd vdd 0 {{ corner.vdd }}
vss vss 0 0
{% for name, value in biases -%}
v{{ name }} {{ name }} 0 {{ value }}
{% endfor %}
{% for device in devices -%}
X{{ device.name }} {{ device.drain }} {{ device.gate }} {{ device.source }} {{ device.bulk }} {{ device.model }} w={{ device.w }}u l={{ device.l }}u ng={{ device.ng }}
{% endfor %}
.control
set num_threads=1
op
{% for name in prints -%}
print {{ name }}
{% endfor -%}
quit
.endc
.end
