{% from "calibration_devices.sp.j2" import instance -%}
* delay_stage impulse sensitivity: {{ description }}, c_a = {{ '%g' % c_a }} F, c_out = {{ '%g' % c_out }} F, corner {{ corner.name }}
.lib cornerMOSlv.lib mos_{{ corner.process }}
.temp {{ corner.temp }}
.param vdd={{ corner.vdd }}

.subckt delay_stage in out vin ctl vdd vss
{% for device in devices -%}
{{ instance(device) }}
{% endfor -%}
{% if c_a > 0 -%}
ca a vss {{ '%g' % c_a }}
{% endif -%}
.ends

vdd vdd 0 {vdd}
vss vss 0 0
vin vin 0 {{ '%g' % vin }}
vctl ctl 0 {vdd}
vclk clk 0 pwl(0 0 {{ start_ns }}n 0 {{ start_ns + 0.05 }}n {vdd})

xdrive clk t0 vin ctl vdd vss delay_stage
xdut t0 t1 vin ctl vdd vss delay_stage
xload t1 t2 vin ctl vdd vss delay_stage
xend t2 t3 vin ctl vdd vss delay_stage
{% if c_out > 0 -%}
cout0 t0 vss {{ '%g' % c_out }}
cout1 t1 vss {{ '%g' % c_out }}
cout2 t2 vss {{ '%g' % c_out }}
cout3 t3 vss {{ '%g' % c_out }}
{% endif -%}
{{ impulse }}

.control
set num_threads=1
{% if runs | default([]) -%}
set appendwrite
{% for alters in runs -%}
{% for item in alters -%}
alterparam {{ item }}
{% endfor -%}
reset
save {{ saved | join(" ") }}
tran {{ tstep }} {{ stop_ns }}n
write {{ raw }} {{ saved | join(" ") }}
destroy all
{% endfor -%}
{% else -%}
save {{ saved | join(" ") }}
tran {{ tstep }} {{ stop_ns }}n
write {{ raw }}
{% endif -%}
quit
.endc
.end
