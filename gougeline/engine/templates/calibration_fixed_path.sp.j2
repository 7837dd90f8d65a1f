{% from "calibration_devices.sp.j2" import instance -%}
* fixed path at mode {{ mode }}, c_line = {{ '%g' % c_line }} F, c_tap = {{ '%g' % c_tap }} F, tap edge {{ '%g' % edge_ps }} ps, corner {{ corner.name }}
.lib cornerMOSlv.lib mos_{{ corner.process }}
.temp {{ corner.temp }}
.param vdd={{ corner.vdd }}

{% for device in devices -%}
{{ instance(device) }}
{% endfor %}
vfixed vdd 0 {vdd}
vss vss 0 0
vclk clk 0 pulse(0 {vdd} {{ start_ns }}n {{ '%g' % clk_edge_ns }}n {{ '%g' % clk_edge_ns }}n {{ high_ns }}n {{ period_ns }}n)
{% for name, level in settings -%}
v{{ name }} {{ name }} 0 {{ '{vdd}' if level else 0 }}
{% endfor %}
{% for name, delay, width in taps -%}
v{{ name }} {{ name }} 0 pulse(0 {vdd} {{ '%g' % delay }}n {{ '%g' % edge_ps }}p {{ '%g' % edge_ps }}p {{ '%g' % width }}n {{ period_ns }}n)
c{{ name }} {{ name }} vss {{ '%g' % c_tap }}
{% endfor -%}
{% for name in held -%}
v{{ name }} {{ name }} 0 0
{% endfor -%}
{% for name in lines -%}
c{{ name }} {{ name }} vss {{ '%g' % c_line }}
{% endfor -%}
{% for net, value in wiring -%}
cw_{{ net }} {{ net }} vss {{ '%g' % value }}
{% endfor %}
{%- if impulse | default("") %}{{ impulse }}
{% endif %}
.control
set num_threads=1
save {{ saved | join(" ") }}
tran {{ tstep }} {{ stop_ns | default(start_ns + period_ns) }}n
write {{ raw }}
quit
.endc
.end
