* {{ name }}: NMOS level shifter, two followers at {{ current }} uA each, rendered by willow from level_shifter.spice.j2
{% if shift is not none %}
* Stated shift: {{ "%.3f" | format(shift) }} V at tt, 27 C, VDD = {{ state_vdd }} V, input at {{ "%.2f" | format(state_in) }} V
{% endif %}
{% if pockets %}
* Each follower sits in two deep n-well pockets with its body, ring and dummies on its source.
{% else %}
* The followers share one substrate row; dummies are tied to VSS.
{% endif %}
.subckt {{ name }} {{ ports | join(" ") }}
{% for drain, gate, source, body, model, w, l in devices %}
XM{{ loop.index }} {{ drain }} {{ gate }} {{ source }} {{ body }} {{ model }} w={{ w }} l={{ l }}
{% endfor %}
.ends {{ name }}
