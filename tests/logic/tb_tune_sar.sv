// =============================================================================
// tb_tune_sar.sv : self-checking bench of tune_sar on a channel model
// =============================================================================
`timescale 1ns / 1ps

module tb_tune_sar;

    localparam real K      = 0.925;
    localparam real PERIOD = 62.5;

    // cycles of a run, counted from its first cycle
    localparam int SETTLE    = 64;
    localparam int AZ_OPEN   = SETTLE + 96;
    localparam int BITS      = SETTLE + 128;
    localparam int BIT_LONG  = 83;
    localparam int BIT_CLEAR = 48;
    localparam int RUN_LONG  = BITS + 5 * BIT_LONG + 1;

    // a run starts, or stops, on the third CLK edge after its input changes
    localparam int LATENCY = 3;

    logic       CLK = 1'b0, RESETN = 1'b0, READY = 1'b0, TUNE = 1'b0, DEC = 1'b0;
    logic [4:0] CODE;
    logic       TP, KREF, EN, STEER, AZ, CLR, BUSY, LOAD, DONE;

    tune_sar dut (.*);

    always #(PERIOD / 2) CLK = ~CLK;

    // -------------------------------------------------------------------------
    // Failures, one line for each check that fails in a scenario
    // -------------------------------------------------------------------------
    typedef enum int {C_CODE, C_TP, C_KREF, C_EN, C_STEER, C_AZ, C_CLR, C_BUSY, C_LOAD,
                      C_DONE, C_RESULT, C_TABLE, C_COUNT} check_t;

    string scenario = "reset";
    int    failures = 0;
    int    runs_checked = 0;
    bit    reported[C_COUNT];

    task automatic fail(check_t check, string detail);
        if (!reported[check]) begin
            reported[check] = 1'b1;
            failures++;
            $display("FAIL %s: %s", scenario, detail);
        end
    endtask

    task automatic begin_scenario(string name);
        scenario = name;
        foreach (reported[i]) reported[i] = 1'b0;
    endtask

    // -------------------------------------------------------------------------
    // Readings table
    // -------------------------------------------------------------------------
    real   reading[32];
    string table_name;

    // Comment lines start with #, every other line is `code reading`.
    task automatic load_table(string path, output bit ok);
        int             fd, count, code, first;
        real            value;
        reg [8*256-1:0] buffer;
        string          line;
        bit             seen[32];

        ok = 1'b1;
        foreach (seen[i]) seen[i] = 1'b0;
        fd = $fopen(path, "r");
        if (fd == 0) begin
            fail(C_TABLE, $sformatf("table %s cannot be opened", path));
            ok = 1'b0;
        end
        while (ok && $fgets(buffer, fd)) begin
            line  = buffer;
            first = 0;
            while (first < line.len() && (line[first] == " " || line[first] == "\t")) first++;
            if (first < line.len() && line[first] != "#" && line[first] != "\n" && line[first] != "\r") begin
                count = $sscanf(line, "%d %f", code, value);
                if (count != 2 || code < 0 || code > 31 || seen[code]) begin
                    fail(C_TABLE, $sformatf("table %s: line not read: %s", path, line));
                    ok = 1'b0;
                end else begin
                    seen[code] = 1'b1;
                    reading[code] = value;
                end
            end
        end
        if (fd != 0) $fclose(fd);
        for (int code = 0; ok && code < 32; code++)
            if (!seen[code]) begin
                fail(C_TABLE, $sformatf("table %s: no reading for code %0d", path, code));
                ok = 1'b0;
            end
    endtask

    function automatic bit above(int code);
        return reading[code] > K;
    endfunction

    // largest code whose reading is not above K, 0 when every reading is
    function automatic int chosen_code();
        int result = 0;
        for (int code = 0; code < 32; code++)
            if (!above(code)) result = code;
        return result;
    endfunction

    // -------------------------------------------------------------------------
    // Channel and detector model
    // -------------------------------------------------------------------------
    // DEC rises once inside the window when the trial code reads above K. The
    // instant is drawn anywhere in the four test periods, so a late peak is
    // covered too. It is never on a CLK edge.
    int dec_seed = 7;
    int dec_window = 0;

    task automatic detector_window(int window);
        real delay = 1.3 + (($random(dec_seed) & 32'h7fff_ffff) % 1990);
        #(delay);
        if (window == dec_window && !CLR && EN && !KREF && !AZ) DEC = 1'b1;
    endtask

    always @(negedge CLR) begin
        dec_window++;
        if (EN && !KREF && !AZ && above(CODE))
            fork
                detector_window(dec_window);
            join_none
    end

    always @(posedge CLR or negedge EN) begin
        dec_window++;
        DEC = 1'b0;
    end

    // -------------------------------------------------------------------------
    // Expected outputs, cycle by cycle
    // -------------------------------------------------------------------------
    int edge_count = 0;
    int start_edge = -1;
    int abort_edge = -1;

    bit       exp_running = 1'b0;
    int       exp_k = 0;
    bit       exp_done = 1'b0;
    bit [4:0] exp_idle_code = 5'd0;
    bit [4:0] trial[5];
    bit [4:0] result;
    bit [4:0] loaded;

    function automatic void plan_search();
        bit [4:0] code = 5'd0;
        for (int step = 0; step < 5; step++) begin
            code[4 - step] = 1'b1;
            trial[step] = code;
            if (above(code)) code[4 - step] = 1'b0;
        end
        result = code;
    endfunction

    function automatic bit [4:0] expected_code(int k);
        int step;
        if (k < BITS) return 5'd31;
        if (k >= RUN_LONG - 1) return result;
        step = (k - BITS) / BIT_LONG;
        return trial[step];
    endfunction

    always @(posedge CLK) begin
        edge_count++;
        if (edge_count == abort_edge) begin
            if (exp_running) exp_idle_code = expected_code(exp_k);
            exp_running = 1'b0;
        end else if (edge_count == start_edge) begin
            exp_running = 1'b1;
            exp_k = 0;
            exp_done = 1'b0;
            plan_search();
        end else if (exp_running) begin
            if (exp_k == RUN_LONG - 1) begin
                exp_running = 1'b0;
                exp_done = 1'b1;
                // idle from here on at the code the design loaded, so a wrong
                // result fails its own run and not the next scenario too
                exp_idle_code = loaded;
                runs_checked++;
            end else
                exp_k++;
        end
    end

    task automatic compare(check_t check, string name, logic seen, logic expected);
        if (seen !== expected)
            fail(check, $sformatf("%s = %b, expected %b (%s)", name, seen, expected, where()));
    endtask

    function automatic string where();
        if (exp_running) return $sformatf("run cycle %0d", exp_k);
        return $sformatf("idle, edge %0d", edge_count);
    endfunction

    always @(negedge CLK) if (RESETN) begin
        bit       in_bits, load, run;
        bit [4:0] code;
        int       k;

        run     = exp_running;
        k       = exp_k;
        load    = run && k == RUN_LONG - 1;
        in_bits = run && k >= BITS && !load;
        code    = run ? expected_code(k) : exp_idle_code;

        if (CODE !== code)
            fail(C_CODE, $sformatf("CODE = %0d, expected %0d (%s)", CODE, code, where()));
        compare(C_EN,    "EN",    EN,    run);
        compare(C_STEER, "STEER", STEER, run);
        compare(C_BUSY,  "BUSY",  BUSY,  run);
        compare(C_KREF,  "KREF",  KREF,  run && k < BITS);
        compare(C_AZ,    "AZ",    AZ,    run && k < AZ_OPEN);
        compare(C_CLR,   "CLR",   CLR,   !in_bits || (k - BITS) % BIT_LONG < BIT_CLEAR);
        compare(C_LOAD,  "LOAD",  LOAD,  load);
        compare(C_DONE,  "DONE",  DONE,  load || (!run && exp_done));
        if (!run || load)
            compare(C_TP, "TP", TP, 1'b0);
        else if (k < BITS)
            compare(C_TP, "TP", TP, (k % 64) < 32);
        else
            compare(C_TP, "TP", TP, ((k - BITS) % 8) < 4);

        if (load) loaded = CODE;
        if (load && CODE !== 5'(chosen_code()))
            fail(C_RESULT, $sformatf("chosen code %0d, expected %0d, the largest code reading below K",
                                     CODE, chosen_code()));
    end

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------
    // Inputs change in the low half of CLK, after the outputs are compared.
    task automatic between_edges();
        @(negedge CLK);
        #10;
    endtask

    task automatic cycles(int count);
        repeat (count) @(posedge CLK);
    endtask

    // waits sample the expected state at the falling edge, after it has settled
    task automatic wait_run_cycle(int k);
        do @(negedge CLK); while (!(exp_running && exp_k >= k));
    endtask

    task automatic wait_idle();
        int guard = 0;
        @(negedge CLK);
        while ((exp_running || start_edge > edge_count) && guard < 2 * RUN_LONG) begin
            @(negedge CLK);
            guard++;
        end
        if (guard >= 2 * RUN_LONG) fail(C_DONE, "run did not end in two run lengths");
    endtask

    task automatic set_ready(logic level, bit starts, bit aborts);
        between_edges();
        READY = level;
        if (starts) start_edge = edge_count + LATENCY;
        if (aborts) abort_edge = edge_count + LATENCY;
    endtask

    task automatic pulse_tune(bit starts);
        between_edges();
        TUNE = 1'b1;
        if (starts) start_edge = edge_count + LATENCY;
        cycles(5);
        between_edges();
        TUNE = 1'b0;
    endtask

    task automatic reset_chip();
        between_edges();
        RESETN = 1'b0;
        READY  = 1'b0;
        TUNE   = 1'b0;
        start_edge = -1;
        abort_edge = -1;
        exp_running = 1'b0;
        exp_done = 1'b0;
        exp_idle_code = 5'd0;
        cycles(4);
        between_edges();
        RESETN = 1'b1;
        cycles(6);
    endtask

    // -------------------------------------------------------------------------
    // Scenarios
    // -------------------------------------------------------------------------
    task automatic first_run(string name);
        begin_scenario({name, ", first run after reset"});
        reset_chip();
        set_ready(1'b1, 1'b1, 1'b0);
        wait_idle();
        cycles(20);
    endtask

    task automatic sequences(string name);
        begin_scenario({name, ", TUNE after DONE"});
        pulse_tune(1'b1);
        wait_idle();
        cycles(20);

        begin_scenario({name, ", TUNE during the reference"});
        pulse_tune(1'b1);
        wait_run_cycle(100);
        pulse_tune(1'b1);
        wait_idle();
        cycles(10);

        begin_scenario({name, ", TUNE during a bit window"});
        pulse_tune(1'b1);
        wait_run_cycle(BITS + 2 * BIT_LONG + 60);
        pulse_tune(1'b1);
        wait_idle();
        cycles(10);

        begin_scenario({name, ", TUNE during the last decision"});
        pulse_tune(1'b1);
        wait_run_cycle(RUN_LONG - 6);
        pulse_tune(1'b1);
        wait_idle();
        cycles(10);

        begin_scenario({name, ", READY falls while BUSY"});
        pulse_tune(1'b1);
        wait_run_cycle(BITS + BIT_LONG + 20);
        set_ready(1'b0, 1'b0, 1'b1);
        cycles(40);
        set_ready(1'b1, 1'b1, 1'b0);
        wait_idle();
        cycles(10);

        begin_scenario({name, ", READY falls during the settling"});
        pulse_tune(1'b1);
        wait_run_cycle(10);
        set_ready(1'b0, 1'b0, 1'b1);
        cycles(3);
        set_ready(1'b1, 1'b1, 1'b0);
        wait_idle();
        cycles(10);

        begin_scenario({name, ", READY falls and returns while idle"});
        set_ready(1'b0, 1'b0, 1'b0);
        cycles(30);
        set_ready(1'b1, 1'b0, 1'b0);
        cycles(RUN_LONG + 20);

        begin_scenario({name, ", TUNE while READY is low"});
        set_ready(1'b0, 1'b0, 1'b0);
        cycles(10);
        pulse_tune(1'b0);
        cycles(30);
        set_ready(1'b1, 1'b1, 1'b0);
        wait_idle();
        cycles(10);

        begin_scenario({name, ", READY already high at reset"});
        between_edges();
        RESETN = 1'b0;
        exp_running = 1'b0;
        exp_done = 1'b0;
        exp_idle_code = 5'd0;
        start_edge = -1;
        cycles(4);
        between_edges();
        RESETN = 1'b1;
        start_edge = edge_count + 2 + LATENCY;
        wait_idle();
        cycles(10);
    endtask

    // -------------------------------------------------------------------------
    // Main
    // -------------------------------------------------------------------------
    initial begin
        string list_path, path;
        int    list;
        int    tables;
        bit    ok;

        tables = 0;
        if (!$value$plusargs("tables=%s", list_path)) begin
            $display("FAIL setup: no +tables=FILE, the list of readings tables");
            $display("failures = 1");
            $finish;
        end
        list = $fopen(list_path, "r");
        if (list == 0) begin
            $display("FAIL setup: table list %s cannot be opened", list_path);
            $display("failures = 1");
            $finish;
        end

        while ($fscanf(list, "%s", path) == 1) begin
            begin_scenario(path);
            load_table(path, ok);
            if (ok) begin
                tables++;
                first_run(path);
                if (tables == 1) sequences(path);
            end
        end
        $fclose(list);

        if (tables == 0) begin
            begin_scenario("setup");
            fail(C_TABLE, $sformatf("no readable table in %s", list_path));
        end
        $display("tables = %0d", tables);
        $display("runs = %0d", runs_checked);
        $display("failures = %0d", failures);
        $finish;
    end

    // bounded by simulated time: 40 runs of 38 us
    initial begin
        #(40 * RUN_LONG * PERIOD);
        failures++;
        $display("FAIL watchdog: bench did not finish in 40 run lengths");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
