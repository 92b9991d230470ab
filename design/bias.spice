* ibazero bias

* The whole amplifier runs from one constant-gm core in weak inversion. The input
* pair then follows 1/Rs and keeps the unity-gain frequency at ss_cold, where this
* core gives 0.54 of the typical current and a strong-inversion core only 0.32.
* One core also holds the mirror and second-stage current densities in a fixed
* ratio over the corners.
* Core numbers at tt: K = 8, Rs = 11.8 kOhm, 5 uA per branch. The pair bulk is at
* VSS, so I = UT ln(K) / Rs to first order (I Rs is 59 mV against 54 mV ideal,
* because XMN1 sits at the edge of moderate inversion).
.subckt bias VDD VSS VBP VBN PD LP GATE PDB LPG

* Mirror the core to VBP
XMP1 VBP VBP VDD VDD sg13_hv_pmos w=4u l=4u ; VBP diode, 1.25 uA/um
XMP2 cascode VBP VDD VDD sg13_hv_pmos w=4u l=4u ; mirror unit, 1.25 uA/um
XMD9 VDD VDD VDD VDD sg13_hv_pmos w=4u l=4u ; end dummy of the XMP1 to XMP3 row
XMD10 VDD VDD VDD VDD sg13_hv_pmos w=4u l=4u ; end dummy of the XMP1 to XMP3 row

* Set the current with the weak-inversion pair
XMN1 gate gate VSS VSS sg13_hv_nmos w=80u l=1u ng=8 ; W/L 80, gm/ID 24 at 5 uA
XMN2A drain gate degen VSS sg13_hv_nmos w=80u l=1u ng=8 ; K unit 1 of 8
XMN2B drain gate degen VSS sg13_hv_nmos w=80u l=1u ng=8 ; K unit 2 of 8
XMN2C drain gate degen VSS sg13_hv_nmos w=80u l=1u ng=8 ; K unit 3 of 8
XMN2D drain gate degen VSS sg13_hv_nmos w=80u l=1u ng=8 ; K unit 4 of 8
XMN2E drain gate degen VSS sg13_hv_nmos w=80u l=1u ng=8 ; K unit 5 of 8
XMN2F drain gate degen VSS sg13_hv_nmos w=80u l=1u ng=8 ; K unit 6 of 8
XMN2G drain gate degen VSS sg13_hv_nmos w=80u l=1u ng=8 ; K unit 7 of 8
XMN2H drain gate degen VSS sg13_hv_nmos w=80u l=1u ng=8 ; K unit 8 of 8
XRS degen RSL VSS rhigh w=2u l=16.5u ; Rs 11.8 kOhm, 59 mV at 5 uA

* Ring of dummies around the pair array
* The top and bottom rows continue the gate pitch of the array with short fingers.
XMD1 VSS VSS VSS VSS sg13_hv_nmos w=10u l=1u ; side dummy, one finger of the unit
XMD2 VSS VSS VSS VSS sg13_hv_nmos w=10u l=1u ; side dummy, one finger of the unit
XMD3 VSS VSS VSS VSS sg13_hv_nmos w=10u l=1u ; side dummy, one finger of the unit
XMD4 VSS VSS VSS VSS sg13_hv_nmos w=10u l=1u ; side dummy, one finger of the unit
XMD5 VSS VSS VSS VSS sg13_hv_nmos w=10u l=1u ; side dummy, one finger of the unit
XMD6 VSS VSS VSS VSS sg13_hv_nmos w=10u l=1u ; side dummy, one finger of the unit
XMD7 VSS VSS VSS VSS sg13_hv_nmos w=30u l=1u ng=30 ; bottom row of the ring
XMD8 VSS VSS VSS VSS sg13_hv_nmos w=30u l=1u ng=30 ; top row of the ring

* Hold both pair drains at one VGS
* The diode XMN3 places the drain of XMN2 one VGS below its own gate, where the
* drain of XMN1 also sits. Without it the DIBL difference of the pair moves the
* current by 5% between 3.0 V and 3.6 V.
XMN3 cascode cascode gate VSS sg13_hv_nmos w=10u l=1u ; cascode diode, same density as XMN4
XMN4 VBP cascode drain VSS sg13_hv_nmos w=10u l=1u ; cascode, same density as XMN3

* Mirror to VBN
XMP3 VBN VBP VDD VDD sg13_hv_pmos w=4u l=4u ; mirror unit, 1.25 uA/um
XMN5 VBN VBN VSS VSS sg13_hv_nmos w=4u l=4u ; VBN diode, 1.25 uA/um

* Start the core
* At ss_cold the leakage alone never starts the core, while an operating point
* still finds the running state. Only a ramped transient shows a missing start-up.
* XMP4 takes its gate from the cascode node, so its current drops once the core runs.
XMP4 start cascode pullup VDD sg13_hv_pmos w=0.5u l=50u ; weak pull-up, 0.2 uA at tt
XMN6 start gate VSS VSS sg13_hv_nmos w=40u l=1u ng=4 ; sense, half of XMN1, outsinks XMP4
XMN7 VBP start gate VSS sg13_hv_nmos w=1u l=1u ; kick, off in steady state

* Power down
* PD high turns every branch off. Each switch is a single minimum-length device, as
* it carries no current once its node has settled. XMP5 opens the pull-up, which with
* the core off would draw 0.7 uA through XMN9 (its gate falls with the cascode node).
XMI1 PDB PD VDD VDD sg13_hv_pmos w=2u l=0.5u ; inverter, drives XMP6 only
XMI2 PDB PD VSS VSS sg13_hv_nmos w=1u l=0.6u ; inverter, threshold near VDD / 2
XMP5 pullup PD VDD VDD sg13_hv_pmos w=1u l=0.5u ; opens XMP4, negligible in series with its 50u length
XMN8 gate PD VSS VSS sg13_hv_nmos w=1u l=0.6u ; holds the core gate at 0 V
XMN9 start PD VSS VSS sg13_hv_nmos w=1u l=0.6u ; holds the kick XMN7 off
XMN10 VBN PD VSS VSS sg13_hv_nmos w=1u l=0.6u ; turns M13 off
XMP6 VBP PDB VDD VDD sg13_hv_pmos w=2u l=0.5u ; VBP to VDD, every VBP source off

* Low-power mode
* LP high adds XRA to Rs, so that every branch of the buffer runs at 0.31 of its
* current and k holds. XML shorts XRA while LP is low: 79 Ohm at tt (0.7% of Rs),
* 68 to 123 Ohm over the corners. Its gate LPG crosses the 0.3 V in which XML turns
* off at a rate set by a small current into XMLC, so the bias changes over about
* 2 us, and the first stage recharges Cc for the 0.2 V move of N1 with a small
* error. LP high: XMLF1 pulls LPG fast to the top of that window, then the VBN
* copy XMLD3 pulls it through, down to the level of the wide diode XMLD1, where XML
* carries 4% of the LP current. LP low: the VBP copy XMLU charges LPG through
* the window and on to VDD. In power-down XMLP1 joins LPG to LPB, the inverse of LP,
* so with LP low the wake-up is that of the normal mode. XMLS does the same while the
* start node is high at power-up, which would otherwise start the bias in LP.
XRA RSL VSS VSS rhigh w=2u l=36u ; LP resistor, 25.7 kOhm
XML RSL LPG VSS VSS sg13_hv_nmos w=20u l=0.5u ng=4 ; shorts XRA, W/L 40
XMLU LPG VBP VDD VDD sg13_hv_pmos w=0.5u l=14u ; LPG charge, W/L 1/28 of XMP1's, 61 nA in LP at tt
XMLF1 LPG LPG LF VSS sg13_hv_nmos w=0.5u l=3u ; fast fall, fades at the window top
XMLF2 LF LP VSS VSS sg13_hv_nmos w=1u l=0.6u ; enables the fast fall
XMLD1 LPG LPG LD VSS sg13_hv_nmos w=96u l=0.5u ng=8 ; LP level of LPG, W/L 4.8 times XML's
XMLD2 LD LP LS VSS sg13_hv_nmos w=1u l=0.6u ; enables the slow fall
XMLD3 LS VBN VSS VSS sg13_hv_nmos w=1u l=12u ; slow fall, W/L 1/12 of XMN5's
XMLC VSS LPG VSS VSS sg13_hv_nmos w=10u l=10u ; LPG capacitor, 100 um2
XMLI1 LPB LP VDD VDD sg13_hv_pmos w=0.5u l=0.5u ; LP inverter
XMLI2 LPB LP VSS VSS sg13_hv_nmos w=0.5u l=0.6u ; LP inverter
XMLP1 LPG PDB LPB VDD sg13_hv_pmos w=0.5u l=0.5u ; LPG to LPB in power-down
XMLS LPB start LPG VSS sg13_hv_nmos w=1u l=0.6u ; LPG to LPB while the core starts

.ends bias
