* {{ name }}: {{ polarity }}-channel mirror 1:{{ ratio }}, rendered by willow from mirror.spice.j2
* Each unit is a two-finger device; dummies are tied to {{ rail }}.
{% if out_source != rail %}
* The output units' sources are on S, for a degenerating resistor.
{% endif %}
.subckt {{ name }} {{ ports | join(" ") }}
{% set count = namespace(i=0) %}
{% for role in units %}
{% set drain = {"ref": "IN", "out": "OUT", "dummy": rail}[role] %}
{% set gate = rail if role == "dummy" else "IN" %}
{% set source = out_source if role == "out" else rail %}
{% for finger in range(fingers) %}
{% set count.i = count.i + 1 %}
XM{{ count.i }} {{ drain }} {{ gate }} {{ source }} {{ rail }} {{ model }} w={{ w }} l={{ l }}
{% endfor %}
{% endfor %}
.ends {{ name }}
