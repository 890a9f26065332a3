// =============================================================================
// testctl_segment.v    testctl with its registers carried between segments
// =============================================================================

`timescale 1ns / 1ps

// Bench wrapper of the segmented test-mode deck, built through Verilator for
// d_cosim. vlnggen orders a module's ports as it likes, so the pins travel as
// one vector each way, and the first node of each vector is its top bit.
// The file is named .v because vlnggen names its library after the first .v
// source.
module testctl_segment (
    input  logic [4:0] pins_in,   // clk, rst_n, test, bit_in, ready
    output logic [2:0] pins_out   // dout, sdo, tdone
);

    import "DPI-C" function longint testctl_registers_load();
    import "DPI-C" function void    testctl_registers_save(input longint word);

    // -------------------------------------------------------------------------
    // Checkpoint
    // -------------------------------------------------------------------------

    // Bit 63 marks a word read from the register file. Without one, the
    // segment is the first of its run and starts from the pins, so the
    // deck's own reset pulse acts as in one transient.
    /* verilator lint_off UNUSEDSIGNAL */
    logic [63:0] loaded = testctl_registers_load();
    /* verilator lint_on UNUSEDSIGNAL */

    // -------------------------------------------------------------------------
    // Clock and reset
    // -------------------------------------------------------------------------

    // The level against which the model judges the first edge is taken while
    // variables are initialised, before any initial block. CLK and RST_N
    // therefore start at their checkpoint levels in their declarations and
    // then follow each change of their pins. The first evaluation after a
    // load so shows testctl no edge that the analog run did not make, even
    // where a bridge reports its pin late.
    /* verilator lint_off PROCASSINIT */
    logic clk   = loaded[63] ? loaded[0] : pins_in[4];
    logic rst_n = loaded[63] ? loaded[1] : pins_in[3];
    /* verilator lint_on PROCASSINIT */

    always @(posedge pins_in[4] or negedge pins_in[4]) clk   <= pins_in[4];
    always @(posedge pins_in[3] or negedge pins_in[3]) rst_n <= pins_in[3];

    logic dout, sdo, tdone;

    testctl dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .test   (pins_in[2]),
        .bit_in (pins_in[1]),
        .dout   (dout),
        .sdo    (sdo),
        .tdone  (tdone)
    );

    // -------------------------------------------------------------------------
    // Outputs
    // -------------------------------------------------------------------------

    // The shim reports an output only where it differs from the last value
    // that the library reported, and the library stays loaded from one
    // segment to the next, while d_cosim starts every output low. The
    // outputs are therefore held low until READY rises just after the start
    // of each segment, so that every high output is reported again.
    assign pins_out = pins_in[0] ? {dout, sdo, tdone} : 3'b000;

    // -------------------------------------------------------------------------
    // Registers
    // -------------------------------------------------------------------------

    initial begin
        if (loaded[63]) begin
            dut.bit_captured = loaded[2];
            dut.dout         = loaded[3];
            dut.test_meta    = loaded[4];
            dut.test_sync    = loaded[5];
            dut.state        = type(dut.state)'(loaded[8:6]);
            dut.edges        = loaded[19:9];
            dut.total        = loaded[31:20];
            dut.code         = loaded[43:32];
            dut.sdo          = loaded[44];
            dut.tdone        = loaded[45];
        end
    end

    // The file holds the registers after every evaluation that changed one,
    // so at the end of a segment it holds those of its checkpoint.
    always_comb testctl_registers_save({18'h0, tdone, sdo, dut.code, dut.total, dut.edges,
                                        dut.state, dut.test_sync, dut.test_meta, dout,
                                        dut.bit_captured, rst_n, clk});

endmodule
