Drawn tankbuf resistors read back as generic poly
=================================================

The first LVS run of the drawn tankbuf (signoff run --only drc,lvs,pex on a configuration of both drawn cells)
found two res_generic_po in the layout where the schematic has two res_high_po. Magic's DRC of the cell was
clean and its own extraction saw res_high_po_0p35. The GDS that layout/tankbuf.tcl wrote had no RPM layer
(86/20), so the signoff extraction, which reads the GDS, took the bars for plain p+ poly. After the transistor
generator has run in a Magic session, the GDS output of that session can lack RPM, and setting the CIF output
style again drops it as well. The script now saves the cell, reloads it with flush and then writes the GDS,
which carries RPM, and both cells match.
