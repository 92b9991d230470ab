* ibazero reference buffer

.include bias.spice
.include core.spice

.subckt ibazero VDD VSS VIN VFB VOUT PD

XBIAS VDD VSS VBP VBN PD bias
XCORE VDD VSS VIN VFB VOUT NZ VBP VBN PD core

* Miller capacitor
* MINUS is the bottom plate (Metal5) and goes to VOUT, the low-impedance node, so its
* substrate capacitance adds to the load instead of to NZ. 4.5 pF keeps the unity-gain
* frequency at 30 pF near 6.5 MHz, and M8 puts the zero on the load pole of about 23 pF.
XCC NZ VOUT cap_cmim w=55u l=55u

* Estimated wire loads
CW1 VOUT VSS 30f
CW2 NZ   VSS 20f
CW3 VIN  VSS 10f
CW4 VFB  VSS 10f
CW5 VBP  VSS 10f
CW6 VBN  VSS 10f
CW7 PD   VSS 10f

.ends ibazero
