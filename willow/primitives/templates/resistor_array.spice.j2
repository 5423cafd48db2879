* {{ name }}: {{ count }} {{ model }} units of w = {{ w_um }} um, l = {{ l_um }} um in {{ arrangement }},
* rendered by willow from resistor_array.spice.j2
* Unit value {{ "%.6g" | format(unit_ohms) }} ohm, from the kit's model at tt, 27 C and 0.1 V.
* Stated values between terminals:
{% for (first, second), ohms in connections.items() %}
*   {{ first }}-{{ second }} {{ "%.6g" | format(ohms) }} ohm
{% endfor %}
* The dummy units at both ends have both terminals on {{ rail }}.
.subckt {{ name }} {{ ports | join(" ") }}
{% for bottom, top in units %}
XR{{ loop.index }} {{ bottom }} {{ top }} {{ rail }} {{ model }} {{ size }}
{% endfor %}
.ends {{ name }}
