* delay_stage transition, corner {{ corner.name }}, tstep {{ tstep }}
.lib cornerMOSlv.lib mos_{{ corner.process }}
.temp {{ corner.temp }}
.include {{ netlist }}
.param vdd={{ corner.vdd }}

vdd vdd 0 {vdd}
vdut vdut 0 {vdd}
vss vss 0 0
vin vin 0 {{ vin }}
vctl ctl 0 {vdd}
vclk clk 0 pulse(0 {vdd} 1n 50p 50p {{ high_ns }}n {{ period_ns }}n)

xdrive clk t0 vin ctl vdd vss delay_stage
xdut t0 t1 vin ctl vdut vss delay_stage
xload t1 t2 vin ctl vdd vss delay_stage

.meas tran tstage trig v(t0) val={vdd/2} rise=1 targ v(t1) val={vdd/2} rise=1
.meas tran treset trig v(t0) val={vdd/2} fall=1 targ v(t1) val={vdd/2} fall=1
{% if v_trip is not none -%}
.meas tran twindow trig v(t0) val={vdd/2} rise=1 targ v(xdut.a) val={{ '%.4f' % v_trip }} fall=1
{% endif -%}
.meas tran qeval integ i(vdut) from=1n to={{ 1 + high_ns }}n
.meas tran qreset integ i(vdut) from={{ 1 + high_ns }}n to={{ 1 + period_ns }}n

.control
set num_threads=1
tran {{ tstep }} {{ 1 + period_ns }}n
quit
.endc
.end
