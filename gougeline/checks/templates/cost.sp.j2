* tdc_comparator, one clock period in mode {{ mode }} at {{ corner.name }}, tstep {{ tstep }}
.lib cornerMOSlv.lib mos_{{ corner.process }}
.temp {{ corner.temp }}
.option klu
.include {{ netlist }}

vdd vdd 0 {{ corner.vdd }}
vss vss 0 0
vclk clk 0 pwl(0 0 {{ low_ns }}n 0 {{ rise_ns }}n {{ corner.vdd }} {{ stop_ns }}n {{ corner.vdd }})
{% for bit in bits -%}
vset{{ loop.index0 }} set{{ loop.index0 }} 0 {{ '%g' % (bit * corner.vdd) }}
{% endfor -%}
vinp vinp 0 {{ vinp }}
vinn vinn 0 {{ vinn }}
xdut {{ ports | join(" ") }} tdc_comparator
{% for device in loads -%}
X{{ device.name }} {{ device.drain }} {{ device.gate }} {{ device.source }} {{ device.bulk }} {{ device.model }} w={{ device.w }}u l={{ device.l }}u ng={{ device.ng }}
{% endfor %}
.control
set num_threads=1
tran {{ tstep }} {{ stop_ns }}n
meas tran decided when v(outp)={{ corner.vdd / 2 }} rise=1
quit
.endc
.end
