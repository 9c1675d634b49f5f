// port order of the known netlist's module
module pulse_counter (
    input  logic       clk,
    input  logic       rst_n,
    output logic       done,
    output logic [2:0] count
);
endmodule
