* {{ size.model }} w={{ '%g' % size.w }}u l={{ '%g' % size.l }}u ng={{ size.ng }}, V_GS sweep at |V_DS| = {{ '%g' % v_ds }} V, corner {{ corner.name }}
.lib cornerMOSlv.lib mos_{{ corner.process }}
.temp {{ corner.temp }}

{% if sign < 0 -%}
* the pmos sits at negative potentials against its grounded source and bulk
{% endif -%}
vdrain drain 0 {{ '%g' % (sign * v_ds) }}
vgate gate 0 0
xdevice drain gate 0 0 {{ size.model }} w={{ '%g' % size.w }}u l={{ '%g' % size.l }}u ng={{ size.ng }}

.control
set num_threads=1
save i(vdrain){% for quantity in quantities %} @n.xdevice.n{{ size.model }}[{{ quantity }}]{% endfor %}

dc vgate 0 {{ '%g' % (sign * corner.vdd) }} {{ '%g' % (sign * step) }}
write {{ raw }}
quit
.endc
.end
