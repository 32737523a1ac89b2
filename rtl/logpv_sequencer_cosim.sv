`timescale 1ns / 1ns

// ngspice's Verilator shim reads at most 31 bits a port, msb first, so the
// lines leave in five 31-bit vectors: sel[63:0], rst_row[63:0], park, phi1,
// phi2, phi3, fast_q, valid, power_down, then zeros
module logpv_sequencer_cosim #(
    parameter int ROWS = 64,
    parameter int FRAME_CYCLES = 50000,
    parameter int SETTLE_CYCLES = 200,
    parameter int WAKE_CYCLES = 500,
    parameter int HALF_PERIOD_NS = 50
) (
    input  logic [1:0]  request,
    output logic [30:0] lines_0,
    output logic [30:0] lines_1,
    output logic [30:0] lines_2,
    output logic [30:0] lines_3,
    output logic [30:0] lines_4
);

    // clock and power-on reset stay inside the co-simulation, so ngspice
    // never steps on a clock edge
    logic clk = 1'b0;
    logic rst_n = 1'b0;

    always #(HALF_PERIOD_NS) clk = ~clk;

    initial #(6 * HALF_PERIOD_NS) rst_n = 1'b1;

    logic [63:0] sel;
    logic [63:0] rst_row;
    logic park, phi1, phi2, phi3, fast_q, valid, power_down;

    logpv_sequencer #(
        .ROWS(ROWS),
        .FRAME_CYCLES(FRAME_CYCLES),
        .SETTLE_CYCLES(SETTLE_CYCLES),
        .WAKE_CYCLES(WAKE_CYCLES)
    ) sequencer (
        .clk,
        .rst_n,
        .run(request[1]),
        .fast(request[0]),
        .sel,
        .rst_row,
        .park,
        .phi1,
        .phi2,
        .phi3,
        .fast_q,
        .row(),
        .valid,
        .power_down
    );

    logic [154:0] lines;

    always_comb begin
        lines = '0;
        for (int i = 0; i < 64; i++) begin
            lines[i] = sel[i];
            lines[64 + i] = rst_row[i];
        end
        lines[128] = park;
        lines[129] = phi1;
        lines[130] = phi2;
        lines[131] = phi3;
        lines[132] = fast_q;
        lines[133] = valid;
        lines[134] = power_down;
        for (int i = 0; i < 31; i++) begin
            lines_0[30 - i] = lines[i];
            lines_1[30 - i] = lines[31 + i];
            lines_2[30 - i] = lines[62 + i];
            lines_3[30 - i] = lines[93 + i];
            lines_4[30 - i] = lines[124 + i];
        end
    end

endmodule
