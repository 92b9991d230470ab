# Design failures

Each entry is a failure met while designing ibazero, with its cause and the fix that is now in the design. Figures come from schematic simulations at the corner named.

## Bias

### Bias current moved with the supply
The first core had the weak-inversion pair at L = 1 um with no cascode, and its current moved 4.6% between 3.0 V and 3.6 V (8.8% at L = 0.6 um). The cause is drain-induced barrier lowering: XMN1 sits at 0.57 V of drain voltage and XMN2 at about 2 V. The fix is the self-biased cascode XMN3 and XMN4, which holds both pair drains at one gate-source voltage. The supply sensitivity is now 0.2% over the same range.

### Start-up pull-up drew too much
The start-up pull-up XMP4 first had its gate at VSS. At L = 50 um it drew 0.92 uA at tt and 1.45 uA at ff, -40 C and 3.6 V, over the 1 uA start-up budget. Its gate now comes from the cascode node, so it turns almost off once the core runs (0.08 to 0.45 uA over the corners).

### A missing start-up device is invisible at the operating point
With the kick device XMN7 removed, the core still started from leakage at tt (11.6 us after a 1 us ramp) but stayed off at ss_cold (0.19 nA). The operating point at ss_cold still found the running state at 2.62 uA. Start-up is therefore judged from a ramped transient (the startup testbench), never from an operating point.
