* {{ name }}: {{ polarity }}-channel low-voltage cascode mirror 1:{{ ratio }}, rendered by willow from cascode_mirror.spice.j2
* Each unit is a two-finger device; mirror row (l = {{ l }}) first, then the cascode row
* (l = {{ cascode_l }}); dummies are tied to {{ rail }}.
.subckt {{ name }} {{ ports | join(" ") }}
{% set count = namespace(i=0) %}
{% for role in units %}
{% set drain = rail if role == "dummy" else middle[role] %}
{% set gate = rail if role == "dummy" else "IN" %}
{% for finger in range(fingers) %}
{% set count.i = count.i + 1 %}
XM{{ count.i }} {{ drain }} {{ gate }} {{ rail }} {{ rail }} {{ model }} w={{ w }} l={{ l }}
{% endfor %}
{% endfor %}
{% for role in units %}
{% set drain = {"ref": "IN", "out": "OUT", "dummy": rail}[role] %}
{% set gate = rail if role == "dummy" else "VB" %}
{% set source = rail if role == "dummy" else middle[role] %}
{% for finger in range(fingers) %}
{% set count.i = count.i + 1 %}
XM{{ count.i }} {{ drain }} {{ gate }} {{ source }} {{ rail }} {{ model }} w={{ w }} l={{ cascode_l }}
{% endfor %}
{% endfor %}
.ends {{ name }}
