* {{ name }}: {{ polarity }}-channel pair, pattern {{ pattern }}, rendered by willow from diff_pair.spice.j2
* Each unit is a two-finger device; dummies are tied to {{ rail }}.
.subckt {{ name }} {{ ports | join(" ") }}
{% set count = namespace(i=0) %}
{% for role in units %}
{% set drain = {"A": "D1", "B": "D2", "dummy": rail}[role] %}
{% set gate = {"A": "G1", "B": "G2", "dummy": rail}[role] %}
{% set source = rail if role == "dummy" else "S" %}
{% for finger in range(fingers) %}
{% set count.i = count.i + 1 %}
XM{{ count.i }} {{ drain }} {{ gate }} {{ source }} {{ rail }} {{ model }} w={{ w }} l={{ l }}
{% endfor %}
{% endfor %}
.ends {{ name }}
