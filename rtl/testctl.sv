// =============================================================================
// testctl.sv   Bit capture and test-mode offset counter
// =============================================================================

`timescale 1ns / 1ps

module testctl (
    input  logic clk,
    input  logic rst_n,
    input  logic test,
    input  logic bit_in,
    output logic dout,
    output logic sdo,
    output logic tdone
);

    // ---------------------------------------------------------------------------
    // Sequence lengths
    // ---------------------------------------------------------------------------

    // The two synchroniser clocks are part of the 32 settling clocks, so the
    // first counted bit is that of clock 33 after TEST rises, counted on the
    // 34th rising edge.
    localparam int SettleEdges = 30;
    localparam int CountEdges  = 1024;
    localparam int CodeBits    = 12;

    typedef enum logic [2:0] {
        Idle,
        Settle,
        Count,
        Shift,
        Done
    } state_t;

    // ---------------------------------------------------------------------------
    // Bit path
    // ---------------------------------------------------------------------------

    // The decision settles during CLK high, so it is captured on the falling
    // edge and presented on DOUT from the next rising edge.
    logic bit_captured;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) bit_captured <= 1'b0;
        else        bit_captured <= bit_in;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) dout <= 1'b0;
        else        dout <= bit_captured;
    end

    // ---------------------------------------------------------------------------
    // TEST synchroniser
    // ---------------------------------------------------------------------------

    logic test_meta, test_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            test_meta <= 1'b0;
            test_sync <= 1'b0;
        end else begin
            test_meta <= test;
            test_sync <= test_meta;
        end
    end

    // ---------------------------------------------------------------------------
    // Settle, count and shift
    // ---------------------------------------------------------------------------

    state_t               state;
    logic [10:0]          edges;
    logic [CodeBits-1:0]  total;
    logic [CodeBits-1:0]  code;
    logic [CodeBits-1:0]  total_next;

    assign total_next = bit_captured ? total + 1'b1 : total - 1'b1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= Idle;
            edges <= '0;
            total <= '0;
            code  <= '0;
            sdo   <= 1'b0;
            tdone <= 1'b0;
        end else if (!test_sync) begin
            // TEST low, or falling mid-sequence: abort and clear
            state <= Idle;
            edges <= '0;
            total <= '0;
            code  <= '0;
            sdo   <= 1'b0;
            tdone <= 1'b0;
        end else begin
            case (state)
                Idle: begin
                    state <= Settle;
                    edges <= '0;
                end

                Settle: begin
                    if (edges == 11'(SettleEdges - 1)) begin
                        state <= Count;
                        edges <= '0;
                    end else begin
                        edges <= edges + 1'b1;
                    end
                end

                Count: begin
                    total <= total_next;
                    if (edges == 11'(CountEdges - 1)) begin
                        state <= Shift;
                        edges <= '0;
                        code  <= {total_next[CodeBits-2:0], 1'b0};
                        sdo   <= total_next[CodeBits-1];
                        tdone <= 1'b1;
                    end else begin
                        edges <= edges + 1'b1;
                    end
                end

                Shift: begin
                    if (edges == 11'(CodeBits - 1)) begin
                        state <= Done;
                        sdo   <= 1'b0;
                        tdone <= 1'b0;
                    end else begin
                        edges <= edges + 1'b1;
                        code  <= {code[CodeBits-2:0], 1'b0};
                        sdo   <= code[CodeBits-1];
                    end
                end

                default: begin
                    // nothing more until TEST falls
                end
            endcase
        end
    end

endmodule
