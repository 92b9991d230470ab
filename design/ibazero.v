// ibazero macro ports

// Analog hard macro. Instantiate it in your netlist and place build/gds/ibazero.gds
// with build/lef/ibazero.lef. PD and LP are CMOS inputs on VDD, active high.
module ibazero (
    inout  VDD,
    inout  VSS,
    input  VIN,
    input  VFB,
    output VOUT,
    input  PD,
    input  LP
);
endmodule
