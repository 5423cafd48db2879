* {{ name }}: {{ ring }} guard ring around one device, rendered by willow from guard_ring.spice.j2
.subckt {{ name }} {{ ports | join(" ") }}
XM1 D G S {{ body }} {{ model }} w={{ w }} l={{ l }}
.ends {{ name }}
