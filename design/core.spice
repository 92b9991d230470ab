* ibazero amplifier core

.subckt core VDD VSS VIN VFB VOUT NZ VBP VBN

* Tail
XM5   TAIL VBP VDD  VDD  sg13_hv_pmos w=20u  l=4u ng=2   $ 25 uA from VBP at 1.25 uA/um

* Input pair, two units a side
* The pair well is tied to VDD. Its body effect lifts TAIL by about 0.4 V, which gives N1
* the room that M6 needs at VIN = 0.7 V and ff_hot. VFB drives the diode side.
XM1A  MIR  VFB TAIL VDD  sg13_hv_pmos w=96u  l=1u ng=12  $ gm/ID 19, 192 um2 a side for offset
XM1B  MIR  VFB TAIL VDD  sg13_hv_pmos w=96u  l=1u ng=12  $ second unit of M1
XM2A  N1   VIN TAIL VDD  sg13_hv_pmos w=96u  l=1u ng=12  $ matches M1A
XM2B  N1   VIN TAIL VDD  sg13_hv_pmos w=96u  l=1u ng=12  $ matches M1B
XMD1  VDD  VDD  VDD VDD  sg13_hv_pmos w=8u   l=1u ng=1   $ end dummy, one finger of the unit
XMD2  VDD  VDD  VDD VDD  sg13_hv_pmos w=8u   l=1u ng=1   $ end dummy, one finger of the unit

* Mirror load
XM3   MIR  MIR  VSS VSS  sg13_hv_nmos w=5.4u l=4u ng=1   $ VGS3 = VGS6, 21.6 um2, gm3/gm1 0.24
XM4   N1   MIR  VSS VSS  sg13_hv_nmos w=5.4u l=4u ng=1   $ matches M3, long L for gain

* Second stage
XM6   VOUT N1  VSS  VSS  sg13_hv_nmos w=26u  l=1.5u ng=4 $ gm6 0.75 mS, Vov 0.44 V, short L keeps N1 light
XM7   VOUT VBP VDD  VDD  sg13_hv_pmos w=140u l=4u ng=14  $ 175 uA, gm6 0.75 mS at Vov 0.44 V

* Nulling resistor
* Rz is set near (1 + 23 pF / Cc) / gm6 (k = 6.0), so the zero sits on the load pole of
* about 23 pF. A larger k rang at 10 pF, because the loop there crosses above the load pole
* and the pole Rz C1 on N1 comes close to the crossover.
* M8 has its own n-well on NZ, because a well on N1 is forward-biased when N1 drops to
* the floor of M4 during a rising step.
XM8   N1   G   NZ   NZ   sg13_hv_pmos w=11.4u l=0.5u ng=2 $ triode, Rz 8.0 kOhm at VDS = 0

* Replica of N1
XM12  NB   VBP VDD  VDD  sg13_hv_pmos w=36.6u l=4u ng=2  $ I7 / 3.82, the M6 to M11 ratio
XM14  NB   VBP VDD  VDD  sg13_hv_pmos w=4u   l=4u ng=1   $ returns the M13 current to NB
XM11  NB   NB  VSS  VSS  sg13_hv_nmos w=6.8u l=1.5u ng=1  $ M6 / 3.82 at M6 length, 10.2 um2
XRC   NB   VSS VSS  rppd w=0.5u l=650u                   $ 3.82 times the load at V(NB) / 1.2 V

* Gate of M8
XM10  G    G   NB   NB   sg13_hv_pmos w=7u   l=0.5u ng=2 $ moderate inversion, gm/ID 11
XM13  G    VBN VSS  VSS  sg13_hv_nmos w=4u   l=4u ng=1   $ 5 uA from VBN

* Estimated wire loads
CW1  N1   VSS 15f
CW2  NZ   VSS 10f
CW3  MIR  VSS 10f
CW4  TAIL VSS 15f
CW5  NB   VSS 5f
CW6  G    VSS 5f

.ends core
