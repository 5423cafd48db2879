* ccii_top: conveyor and bias reference, rendered by willow from ccii_top.spice.j2
* {{ kit }}, sizes from willow/sizing/params_{{ kit }}.toml
{% for text in primitives %}
{{ text }}
{% endfor %}
{{ bias_ref }}
{{ ccii }}
.subckt ccii_top VDD VSS Y X Z
Xcore VDD VSS Y X Z bp bn cn fl ib ccii
Xref VDD VSS bp bn cn fl ib bias_ref
.ends ccii_top
