# Children loaded from their .mag views lost their EXTBlock

The first LVS of the drawn core (`signoff extract signoff/resonator.toml resonator`) found a resistor with no EXTBlock (111/0) inside the opamp, so it was no device there.
The opamp and cap_array scripts give each rppd cell its EXTBlock as a mask-hint property, and their own GDS carries it, but the .mag views that they save hold the property with an empty value.
The core's script loaded the children from those .mag views, so Magic wrote their resistors without the layer.
The fix reads the children from their GDS after `gds readonly true`, which keeps every layer of a read-only cell, and the core's LVS then counted every rppd of the schematic.
