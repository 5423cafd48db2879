* {{ name }}: MiM array, rows {{ pattern }} of {{ columns }} units, rendered by willow from mim_array.spice.j2
* unit {{ w_um }} x {{ l_um }} um of {{ model }}, {{ unit_ff }} fF at tt from the model card
{% for section, count, value in sections %}
* section {{ section }}: {{ count }} units, nominal {{ value }} fF at tt
{% endfor %}
* Dummy units have both plates on VSS; the top plate comes first.
.subckt {{ name }} {{ ports | join(" ") }}
{% for role in units %}
{% if role == "dummy" %}
XC{{ loop.index }} VSS VSS {{ model }} w={{ w }} l={{ l }}
{% else %}
XC{{ loop.index }} T{{ role }} BOT {{ model }} w={{ w }} l={{ l }}
{% endif %}
{% endfor %}
.ends {{ name }}
