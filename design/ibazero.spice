* ibazero reference buffer

.include bias.spice
.include core.spice

.subckt ibazero VDD VSS VIN VFB VOUT PD LP

* Blocks
* Every inner node that a bench probes (GATE, PDB, LPG, N1, NB, G, GD, TAIL) is a port of its
* cell, so it keeps its name in the flat extraction of the drawn macro.
XBIAS VDD VSS VBP VBN PD LP GATE PDB LPG bias
XCORE VDD VSS VIN VFB VOUT NZ VBP VBN PD PDB LP N1 NB G GD TAIL core

* Miller capacitor
* MINUS is the bottom plate (Metal5) and goes to VOUT, the low-impedance node, so its
* substrate capacitance adds to the load instead of to NZ. 4.5 pF keeps the unity-gain
* frequency at 30 pF near 6.5 MHz, and M8 puts the zero on the load pole of about 23 pF.
XCC NZ VOUT cap_cmim w=55u l=55u

.ends ibazero
