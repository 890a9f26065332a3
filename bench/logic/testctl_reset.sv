// =============================================================================
// testctl_reset.sv   testctl outputs known after reset
// =============================================================================

`timescale 1ns / 1fs

module testctl_reset;

    localparam realtime Period   = 390.625;
    localparam realtime Decision = 60.0;
    localparam int      Checked  = 1100;
    localparam int      Released = 12;

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------

    // Each case is its own instance, so that each starts from power-up with
    // every register unknown. Reset is either asserted from power-up or
    // first asserted some clocks after it; TEST is held low or high, and
    // bit_in is held low, held high or toggled each clock.
    localparam int Cases = 12;

    logic clk = 1'b0;
    int   clock_index = 0;
    int   unknown = 0;

    always #(Period / 2) clk = ~clk;

    always @(posedge clk) clock_index++;

    genvar c;
    generate
        for (c = 0; c < Cases; c++) begin : cases
            localparam bit Late    = c / 6;
            localparam bit Test    = (c / 3) % 2;
            localparam int Pattern = c % 3;

            logic rst_n, test, bit_in;
            logic dout, sdo, tdone;
            logic checking = 1'b0;
            int   seen = 0;

            testctl dut (
                .clk    (clk),
                .rst_n  (rst_n),
                .test   (test),
                .bit_in (bit_in),
                .dout   (dout),
                .sdo    (sdo),
                .tdone  (tdone)
            );

            // stimulus
            initial begin
                test   = Test;
                bit_in = (Pattern == 1);
                rst_n  = Late;
                if (Late) begin
                    repeat (6) @(posedge clk);
                    #(0.75 * Period);
                    rst_n = 1'b0;
                end
                #1 checking = 1'b1;
                check();
                repeat (3) @(posedge clk);
                #(0.75 * Period);
                rst_n = 1'b1;
            end

            always @(posedge clk)
                if (Pattern == 2) bit_in <= #(Decision) ~bit_in;

            // every output as reset is asserted and at every edge after
            task automatic check();
                // Reduction XOR is X for any X or Z bit. Icarus 13 gives
                // $isunknown of a concatenation as 1 for known bits too.
                if (^{dout, sdo, tdone} === 1'bx) begin
                    if (seen == 0)
                        $display("FAIL case %0d (RST_N low from clock %0d, TEST %0d, bit pattern %0d): outputs %b%b%b in clock %0d",
                                 c, Late ? 6 : 0, Test, Pattern, dout, sdo, tdone, clock_index);
                    seen++;
                    unknown++;
                end
            endtask

            always @(clk) begin
                #1;
                if (checking) check();
            end
        end
    endgenerate

    initial begin
        repeat (Released + Checked) @(posedge clk);
        #1;
        $display("reset_unknown = %0d", unknown);
        $finish(0);
    end

endmodule
