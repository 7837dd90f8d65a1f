* mode_decoder transient through every code, corner {{ corner.name }}, tstep {{ tstep }}
.lib cornerMOSlv.lib mos_{{ corner.process }}
.temp {{ corner.temp }}
.include {{ netlist }}

vdd vdd 0 {{ corner.vdd }}
vss vss 0 0
{% for name, points in sources -%}
v{{ name }} {{ name }} 0 pwl({{ points }})
{% endfor %}
xdut {{ ports | join(" ") }} mode_decoder

.control
set num_threads=1
save {{ vectors | join(" ") }}
tran {{ tstep }} {{ stop_ns }}n
write {{ raw }} {{ vectors | join(" ") }}
quit
.endc
.end
