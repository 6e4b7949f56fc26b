// horiref_trim_reg: the trim register of horiref, on the kit's standard cells at VDDD.
// It holds the 5-bit trim code that drives the macro's TRIM4..TRIM0 pins (through hr_lshift).
//   rst_n  asynchronous, active low: TRIM = 16 (mid-code), so the macro powers up untrimmed at
//          the centre of its range until the production trim loads its code
//   ld     loads d[4:0] on the rising edge of clk; with ld low the code holds
// The timescale is needed by Icarus under ngspice's d_cosim (the whole-circuit trim benches).
`timescale 1ns / 1ps

module horiref_trim_reg (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       ld,
    input  logic [4:0] d,
    output logic [4:0] trim
);
    localparam logic [4:0] MID_CODE = 5'd16;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            trim <= MID_CODE;
        else if (ld)
            trim <= d;
    end
endmodule
