// =============================================================================
// testctl_tb.sv   Self-checking testctl testbench against the model
// =============================================================================

`timescale 1ns / 1fs

module testctl_tb;

    // -------------------------------------------------------------------------
    // Timing
    // -------------------------------------------------------------------------

    localparam realtime Period    = 390.625;
    localparam realtime Decision  = 60.0;
    localparam realtime Valid     = 30.0;
    localparam int      CodeBits  = 12;
    localparam int      Hold      = 40;
    localparam int      MaxRuns   = 8;
    localparam int      MaxClocks = 2048;

    // -------------------------------------------------------------------------
    // Device
    // -------------------------------------------------------------------------

    logic clk    = 1'b0;
    logic rst_n;
    logic test   = 1'b0;
    logic bit_in = 1'b0;
    logic dout, sdo, tdone;

    testctl dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .test   (test),
        .bit_in (bit_in),
        .dout   (dout),
        .sdo    (sdo),
        .tdone  (tdone)
    );

    always #(Period / 2) clk = ~clk;

    // -------------------------------------------------------------------------
    // Model streams
    // -------------------------------------------------------------------------

    int   runs;
    real  offsets [MaxRuns];
    int   codes   [MaxRuns];
    int   dones   [MaxRuns];
    int   lengths [MaxRuns];
    logic bits    [MaxRuns][MaxClocks];

    int failures = 0;

    task automatic fail(input string message);
        failures++;
        $display("FAIL %s", message);
    endtask

    task automatic expect_key(input int fd, input string name, output int value);
        string key;
        if ($fscanf(fd, "%s %d", key, value) != 2 || key != name)
            $fatal(1, "vector file has no %s line", name);
    endtask

    task automatic load(input string index);
        int    list, fd, status, bit_value;
        string path, key;
        list = $fopen(index, "r");
        if (list == 0)
            $fatal(1, "cannot open %s", index);
        runs = 0;
        while ($fscanf(list, "%s", path) == 1) begin
            if (runs == MaxRuns)
                $fatal(1, "more than %0d vector files", MaxRuns);
            fd = $fopen(path, "r");
            if (fd == 0)
                $fatal(1, "cannot open %s", path);
            if ($fscanf(fd, "%s %f", key, offsets[runs]) != 2 || key != "offset")
                $fatal(1, "%s has no offset line", path);
            expect_key(fd, "code", codes[runs]);
            expect_key(fd, "done", dones[runs]);
            expect_key(fd, "clocks", lengths[runs]);
            if (lengths[runs] > MaxClocks || lengths[runs] < dones[runs] + CodeBits + Hold)
                $fatal(1, "%s holds %0d clocks", path, lengths[runs]);
            for (int n = 0; n < lengths[runs]; n++) begin
                status = $fscanf(fd, "%d", bit_value);
                if (status != 1 || (bit_value != 0 && bit_value != 1))
                    $fatal(1, "%s: bit %0d unreadable", path, n);
                bits[runs][n] = bit_value[0];
            end
            $fclose(fd);
            runs++;
        end
        $fclose(list);
        if (runs == 0)
            $fatal(1, "%s lists no vector file", index);
    endtask

    // -------------------------------------------------------------------------
    // DOUT against the captured bit
    // -------------------------------------------------------------------------

    logic captured, presented;
    int   dout_errors = 0;
    int   dout_first  = -1;
    int   clock_index = 0;

    always @(negedge clk or negedge rst_n)
        if (!rst_n) captured <= 1'b0;
        else        captured <= bit_in;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) presented <= 1'b0;
        else        presented <= captured;

    always @(clk) begin
        #1;
        if (dout !== presented || $isunknown(dout)) begin
            if (dout_errors == 0) dout_first = clock_index;
            dout_errors++;
        end
    end

    task automatic close_dout(input string name);
        if (dout_errors > 0)
            fail($sformatf("%s: DOUT wrong at %0d edges, first in clock %0d", name, dout_errors, dout_first));
        dout_errors = 0;
        dout_first  = -1;
    endtask

    // -------------------------------------------------------------------------
    // Clock steps
    // -------------------------------------------------------------------------

    // One clock from its rising edge to the middle of its low half, where
    // TEST and RST_N change. The bit settles during CLK high, as the
    // quantiser's does, and is inverted once the falling edge has passed,
    // so that a capture on any other edge shows.
    int   stream = 0;
    logic tdone_sampled, sdo_sampled;

    task automatic tick();
        @(posedge clk);
        clock_index++;
        #1;
        tdone_sampled = tdone;
        sdo_sampled   = sdo;
        #(Decision - 1);
        bit_in = bits[stream][clock_index % lengths[stream]];
        @(negedge clk);
        #(Valid);
        bit_in = ~bit_in;
        #(Period / 4 - Valid);
    endtask

    // TEST rises, or reset is released with TEST high, in clock 0
    task automatic start(input int run);
        stream      = run;
        test        = 1'b1;
        clock_index = 0;
    endtask

    // Clocks on with TDONE low throughout
    task automatic quiet(input string name, input int clocks);
        int high = 0, first = -1;
        repeat (clocks) begin
            tick();
            if (tdone_sampled !== 1'b0) begin
                if (high == 0) first = clock_index;
                high++;
            end
        end
        if (high > 0)
            fail($sformatf("%s: TDONE not low on %0d edges, first on edge %0d", name, high, first));
    endtask

    // Clocks on to a given edge, counting the edges with TDONE high
    task automatic advance(input int last, output int high);
        high = 0;
        while (clock_index < last) begin
            tick();
            if (tdone_sampled === 1'b1) high++;
        end
    endtask

    // -------------------------------------------------------------------------
    // A whole run from clock 0
    // -------------------------------------------------------------------------

    task automatic check_run(input string name);
        int                  run, done, first, high, shifted, unknown;
        logic [CodeBits-1:0] code, model;
        run     = stream;
        done    = dones[run];
        first   = -1;
        high    = 0;
        shifted = 0;
        unknown = 0;
        code    = 'x;
        while (clock_index < done + CodeBits + Hold) begin
            tick();
            if (tdone_sampled === 1'b1) begin
                if (first < 0) first = clock_index;
                high++;
            end else if (tdone_sampled !== 1'b0) begin
                unknown++;
            end
            if (clock_index >= done && clock_index < done + CodeBits) begin
                code[done + CodeBits - 1 - clock_index] = sdo_sampled;
                if (tdone_sampled === 1'b1) shifted++;
            end
        end
        model = CodeBits'(codes[run]);
        if (first != done)
            fail($sformatf("%s: TDONE rose on edge %0d, sequence gives %0d", name, first, done));
        if (high != CodeBits || shifted != CodeBits || unknown > 0)
            fail($sformatf("%s: TDONE high on %0d edges, %0d of them from edge %0d, and unknown on %0d",
                           name, high, shifted, done, unknown));
        if (code !== model)
            fail($sformatf("%s: code %0d (%b), model %0d", name, $signed(code), code, codes[run]));
        close_dout(name);
    endtask

    task automatic stop_test(input string name);
        test = 1'b0;
        quiet({name, ", TEST low"}, 6);
        close_dout(name);
    endtask

    // -------------------------------------------------------------------------
    // Reset
    // -------------------------------------------------------------------------

    // RST_N is asserted in the low half of one clock and released in that of
    // the next but one, with TEST left as it is.
    task automatic reset_pulse(input string name);
        rst_n = 1'b0;
        #1;
        if (dout !== 1'b0 || sdo !== 1'b0 || tdone !== 1'b0)
            fail($sformatf("%s: outputs %b%b%b under RST_N, 000 expected", name, dout, sdo, tdone));
        quiet({name, ", under RST_N"}, 2);
        rst_n = 1'b1;
        clock_index = 0;
    endtask

    function automatic string label(input string scenario, input int run);
        return $sformatf("%s, offset %0.4f", scenario, offsets[run]);
    endfunction

    // -------------------------------------------------------------------------
    // Scenarios
    // -------------------------------------------------------------------------

    string index;
    int    high;

    initial begin
        if (!$value$plusargs("vectors=%s", index))
            $fatal(1, "no +vectors=INDEX");
        load(index);

        // power-up under reset
        rst_n = 1'b0;
        repeat (3) tick();
        rst_n = 1'b1;
        quiet("idle after power-up", 8);
        close_dout("idle after power-up");

        // every stream, one whole run each
        for (int run = 0; run < runs; run++) begin
            start(run);
            check_run(label("run", run));
            stop_test(label("run", run));
        end

        // TEST held high long after the code
        start(0);
        check_run(label("run held", 0));
        quiet(label("TEST held high after the code", 0), dones[0] + Hold);
        stop_test(label("run held", 0));

        // TEST falls mid-count, then a whole run
        start(runs - 1);
        advance(600, high);
        test = 1'b0;
        quiet(label("TEST falling mid-count", runs - 1), dones[runs - 1] + Hold);
        close_dout("TEST falling mid-count");
        start(0);
        check_run(label("run after mid-count abort", 0));
        stop_test(label("run after mid-count abort", 0));

        // TEST falls mid-shift, with six bits out, then a whole run
        start(runs - 1);
        advance(dones[runs - 1] + 5, high);
        if (high != 6 || tdone_sampled !== 1'b1)
            fail($sformatf("TEST falling mid-shift: %0d bits out before the abort, 6 expected", high));
        test = 1'b0;
        advance(clock_index + 2, high);
        quiet(label("TEST falling mid-shift", runs - 1), dones[runs - 1] + Hold);
        close_dout("TEST falling mid-shift");
        start(1 % runs);
        check_run(label("run after mid-shift abort", 1 % runs));
        stop_test(label("run after mid-shift abort", 1 % runs));

        // RST_N in Idle, with TEST low, then a whole run
        reset_pulse("RST_N in Idle");
        quiet("RST_N in Idle", 3);
        start(2 % runs);
        check_run(label("run after RST_N in Idle", 2 % runs));
        stop_test(label("run after RST_N in Idle", 2 % runs));

        // RST_N in Settle, Count, Shift and Done with TEST high, each
        // followed by the whole run that restarts from the release
        start(3 % runs);
        advance(15, high);
        reset_pulse("RST_N in Settle");
        check_run(label("run after RST_N in Settle", 3 % runs));
        stop_test(label("run after RST_N in Settle", 3 % runs));

        start(0);
        advance(500, high);
        reset_pulse("RST_N in Count");
        stream = runs - 1;
        check_run(label("run after RST_N in Count", runs - 1));
        stop_test(label("run after RST_N in Count", runs - 1));

        start(1 % runs);
        advance(dones[1 % runs] + 4, high);
        if (tdone_sampled !== 1'b1)
            fail("RST_N in Shift: TDONE low before the reset");
        reset_pulse("RST_N in Shift");
        check_run(label("run after RST_N in Shift", 1 % runs));
        stop_test(label("run after RST_N in Shift", 1 % runs));

        start(2 % runs);
        advance(dones[2 % runs] + 30, high);
        reset_pulse("RST_N in Done");
        check_run(label("run after RST_N in Done", 2 % runs));
        stop_test(label("run after RST_N in Done", 2 % runs));

        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
