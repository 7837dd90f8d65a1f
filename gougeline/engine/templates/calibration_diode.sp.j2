* {{ size.model }} w={{ '%g' % size.w }}u l={{ '%g' % size.l }}u ng={{ size.ng }} with its gate on its drain, corner {{ corner.name }}
.lib cornerMOSlv.lib mos_{{ corner.process }}
.temp {{ corner.temp }}

{% if sign < 0 -%}
* the pmos sits at negative potentials against its grounded source and bulk
{% endif -%}
vdrain drain 0 0
xdevice drain drain 0 0 {{ size.model }} w={{ '%g' % size.w }}u l={{ '%g' % size.l }}u ng={{ size.ng }}

.control
set num_threads=1
save i(vdrain)
dc vdrain 0 {{ '%g' % (sign * corner.vdd) }} {{ '%g' % (sign * step) }}
write {{ raw }}
quit
.endc
.end
