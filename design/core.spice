* ibazero amplifier core

.subckt core VDD VSS VIN VFB VOUT NZ VBP VBN PD PDB LP N1 NB G GD TAIL

* Tail
* Every current source on VBP (M5, M7, M12, M14) is built from fingers of one 5u/4u
* unit, so their ratios hold in the layout.
XM5   TAIL VBP VDD  VDD  sg13_hv_pmos w=20u  l=4u ng=4   $ 25 uA, 4 units at 1.25 uA/um
XMD5  VDD  VDD  VDD VDD  sg13_hv_pmos w=5u   l=4u ng=1   $ end dummy of the M7 row
XMD6  VDD  VDD  VDD VDD  sg13_hv_pmos w=5u   l=4u ng=1   $ end dummy of the M7 row
XMD7  VDD  VDD  VDD VDD  sg13_hv_pmos w=5u   l=4u ng=1   $ end dummy of the M5, M12, M14 row
XMD8  VDD  VDD  VDD VDD  sg13_hv_pmos w=5u   l=4u ng=1   $ end dummy of the M5, M12, M14 row

* Input pair, two units a side
* The pair well is tied to VDD. Its body effect lifts TAIL by about 0.4 V, which gives N1
* the room that M6 needs at VIN = 0.7 V and ff_hot. VFB drives the diode side.
XM1A  MIR  VFB TAIL VDD  sg13_hv_pmos w=96u  l=1u ng=12  $ gm/ID 19, 192 um2 a side for offset
XM1B  MIR  VFB TAIL VDD  sg13_hv_pmos w=96u  l=1u ng=12  $ second unit of M1
XM2A  N1   VIN TAIL VDD  sg13_hv_pmos w=96u  l=1u ng=12  $ matches M1A
XM2B  N1   VIN TAIL VDD  sg13_hv_pmos w=96u  l=1u ng=12  $ matches M1B
XMD1  VDD  VDD  VDD VDD  sg13_hv_pmos w=8u   l=1u ng=1   $ end dummy, one finger of the unit
XMD2  VDD  VDD  VDD VDD  sg13_hv_pmos w=8u   l=1u ng=1   $ end dummy, one finger of the unit

* Mirror load, two units a side
XM3A  MIR  MIR  VSS VSS  sg13_hv_nmos w=2.7u l=4u ng=1   $ VGS3 = VGS6, 21.6 um2 a side, gm3/gm1 0.24
XM3B  MIR  MIR  VSS VSS  sg13_hv_nmos w=2.7u l=4u ng=1   $ second unit of M3
XM4A  N1   MIR  VSS VSS  sg13_hv_nmos w=2.7u l=4u ng=1   $ matches M3A, long L for gain
XM4B  N1   MIR  VSS VSS  sg13_hv_nmos w=2.7u l=4u ng=1   $ matches M3B
XMD3  VSS  VSS  VSS VSS  sg13_hv_nmos w=2.7u l=4u ng=1   $ end dummy, one mirror unit
XMD4  VSS  VSS  VSS VSS  sg13_hv_nmos w=2.7u l=4u ng=1   $ end dummy, one mirror unit

* Second stage
XM6   VOUT N1  VSS  VSS  sg13_hv_nmos w=26u  l=1.5u ng=4 $ gm6 0.75 mS, Vov 0.44 V, short L keeps N1 light
XM7   VOUT VBP VDD  VDD  sg13_hv_pmos w=140u l=4u ng=28  $ 175 uA, 28 units

* Nulling resistor
* Rz is set near (1 + 23 pF / Cc) / gm6 (k = 6.0), so the zero sits on the load pole of
* about 23 pF. A larger k rang at 10 pF, because the loop there crosses above the load pole
* and the pole Rz C1 on N1 comes close to the crossover.
* M8 has its own n-well on NZ, because a well on N1 is forward-biased when N1 drops to
* the floor of M4 during a rising step.
XM8   N1   G   NZ   NZ   sg13_hv_pmos w=11.4u l=0.5u ng=2 $ triode, Rz 8.0 kOhm at VDS = 0

* Replica of N1
XM12  NB   VBP VDD  VDD  sg13_hv_pmos w=35u  l=4u ng=7   $ I7 / 4, 7 units
XM14  NB   VBP VDD  VDD  sg13_hv_pmos w=5u   l=4u ng=1   $ one unit, returns the M13 current to NB
XM11  NB   NB  VSS  VSS  sg13_hv_nmos w=6.5u l=1.5u ng=1  $ one finger of M6, M6 / 4

* Copy of the load current
* XRC draws a quarter of the load current, scaled by V(NB) / 1.2 V, in eight equal straight
* pieces. Its length centres V(NB) - V(N1) between ss_cold and ff_hot.
XRC1  NB   RC1 VSS  rppd w=0.5u l=83.5u                 $ piece 1 of 8
XRC2  RC1  RC2 VSS  rppd w=0.5u l=83.5u                 $ piece 2 of 8
XRC3  RC2  RC3 VSS  rppd w=0.5u l=83.5u                 $ piece 3 of 8
XRC4  RC3  RC4 VSS  rppd w=0.5u l=83.5u                 $ piece 4 of 8
XRC5  RC4  RC5 VSS  rppd w=0.5u l=83.5u                 $ piece 5 of 8
XRC6  RC5  RC6 VSS  rppd w=0.5u l=83.5u                 $ piece 6 of 8
XRC7  RC6  RC7 VSS  rppd w=0.5u l=83.5u                 $ piece 7 of 8
XRC8  RC7  VSS VSS  rppd w=0.5u l=83.5u                 $ piece 8 of 8

* Load copy in the low-power mode
* In LP V(NB) is about 0.2 V lower, so XRC would draw 25% less and lift NB by 10 to
* 15 mV, which raises k to 8.4 at ss_cold. XMSL shorts the last two pieces in LP.
XMSL  RC6  LP   VSS  VSS  sg13_hv_nmos w=2u   l=0.6u ng=1  $ 2 of 8 pieces out in LP

* Gate of M8
XM10  GD   G   NB   NB   sg13_hv_pmos w=8.8u l=0.5u ng=2 $ moderate inversion, gm/ID 11
XM13  G    VBN VSS  VSS  sg13_hv_nmos w=5u   l=4u ng=1   $ 6.25 uA from VBN, equal to M14

* Power down
* PD high turns the replica off, joins NZ to VOUT across Cc and G to NZ, so that M8
* has VSG = 0 at any VOUT. A VOUT held by another source then draws only leakage.
* XMS9 opens M10's drain from G, so that a held G cannot forward-bias that drain into
* M10's well on NB. M10 takes its gate from G, so XMS9's drop does not move k.
* N1 and NB fall through weak switches, after VBP has turned M7 off. XMS14 holds N1
* while VDD ramps with PD high, when HOLDN is still too low to turn XMS1 on.
XMS6  NB   PD   VSS  VSS  sg13_hv_nmos w=0.5u l=2u ng=1  $ NB to 0 V, slower than VBP
XMS14 N1   PD   NB   VSS  sg13_hv_nmos w=0.5u l=4u ng=1  $ N1 on NB while VDD ramps, weak at entry
XMS3  NZ   PD   VOUT VSS  sg13_hv_nmos w=2u   l=0.6u ng=1  $ across Cc, a few kOhm against 4.5 pF
XMS2  G    PD   NZ   VSS  sg13_hv_nmos w=0.5u l=0.6u ng=1  $ M8's gate on its source
XMS9  GD   PDB  G    VSS  sg13_hv_nmos w=2u   l=0.6u ng=1  $ in M10's drain, W/L 3.3
XMS10 GD   PD   VSS  VSS  sg13_hv_nmos w=8u   l=0.6u ng=1  $ M10's drain to 0 V, pulls G down first

* Hold at wake-up
* Two delayed copies of PD hold the loop open until the bias has ramped. HOLDN holds
* N1 on NB, so that M6 mirrors M11 and carries M7's current. XM15 adds 19 uA to NB for
* that time, so that M6 outweighs M7 at any VOUT (M6 sees less VDS than M11) and VOUT
* cannot run above a low VIN. HOLDP turns the pair off, as its tail current would
* otherwise pull N1 below NB through XMS1. HOLDN ends after HOLDP, so the pair is on
* before N1 is let go, and N1 never floats with the loop open. XMS11 and XMS12 hold NZ
* on N1 while N1 rises, so that M8's drain junction stays reverse-biased.
XMS7  TAIL HOLDP VSS  VSS  sg13_hv_nmos w=1u   l=0.6u ng=1  $ pair off, M5 to VSS
XMS1  N1   HOLDN NB   VSS  sg13_hv_nmos w=1u   l=0.6u ng=1  $ N1 on NB, a few kOhm
XMS11 NZ   HOLDP NS   VSS  sg13_hv_nmos w=1u   l=0.6u ng=1  $ NZ on N1 while the pair is off
XMS12 NS   PDB  N1   VSS  sg13_hv_nmos w=1u   l=0.6u ng=1  $ open in power-down, NZ is on VOUT
XM15  NH   VBP  VDD   VDD  sg13_hv_pmos w=15u  l=4u ng=3    $ 3 units, 19 uA into NB
XMS8  NB   HOLDN NH   VSS  sg13_hv_nmos w=1u   l=0.6u ng=1  $ joins XM15 to NB in hold

* Delays
* PDB charges both nodes to VDD at once. On release a 1.25 uA copy of VBN discharges
* each, so the hold follows the bias. HOLDP releases near 0.6 V, HOLDN near 1.9 V, so
* HOLDN's capacitor is the larger.
XMP7  HOLDP PDB  VDD  VDD  sg13_hv_pmos w=0.5u l=0.5u ng=1  $ HOLDP high with PD
XMN11 HOLDP VBN  VSS  VSS  sg13_hv_nmos w=1u   l=4u ng=1    $ quarter of XMN5, 1.25 uA
XMC1  VSS  HOLDP VSS  VSS  sg13_hv_nmos w=10u  l=4u ng=1    $ gate capacitor, 40 um2
XMP9  HOLDN PDB  VDD  VDD  sg13_hv_pmos w=0.5u l=0.5u ng=1  $ HOLDN high with PD
XMN13 HOLDN VBN  VSS  VSS  sg13_hv_nmos w=1u   l=4u ng=1    $ quarter of XMN5, 1.25 uA
XMC2  VSS  HOLDN VSS  VSS  sg13_hv_nmos w=10u  l=9u ng=1    $ 90 um2, ends after HOLDP

.ends core
