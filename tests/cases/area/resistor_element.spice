* resistor_element.spice    a bare resistor, not a kit device
.subckt resistor_element a b
r1  a b 10k
.ends resistor_element
