{% macro instance(device, prefix="X") -%}
{{ prefix }}{{ device.name }} {{ device.drain }} {{ device.gate }} {{ device.source }} {{ device.bulk }} {{ device.model }} w={{ '%g' % device.w }}u l={{ '%g' % device.l }}u ng={{ device.ng }}
{%- endmacro %}
