`timescale 1ns/1ps

// Self-checking testbench of lna_seq against a cycle model of the wake sequence
module lna_seq_tb;

    localparam real PERIOD = 31.25;
    localparam real HALF = PERIOD / 2;
    localparam int  PERIOD_PS = 31250;
    localparam int  GUARD_PS = 2000;
    localparam int  SYNC_EDGES = 3;
    localparam int  FAST_CHARGE_FLOOR = 8;
    localparam int  RANDOM_EVENTS = 600;
    localparam int  CYCLE_LIMIT = 20000;
    localparam int  REPORT_LIMIT = 10;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       wake = 1'b0;
    logic [3:0] count = 4'd0;
    logic       en;
    logic       fc;

    int seed = 1;
    int failures = 0;

    lna_seq dut (
        .clk   (clk),
        .rst_n (rst_n),
        .wake  (wake),
        .count (count),
        .en    (en),
        .fc    (fc)
    );

    always #HALF clk = ~clk;

    // Cycle limit
    initial begin
        repeat (CYCLE_LIMIT) @(posedge clk);
        $display("error: stimulus still running after %0d clock cycles", CYCLE_LIMIT);
        $finish;
    end

    function automatic void fail(input string message);
        failures++;
        if (failures <= REPORT_LIMIT)
            $display("mismatch at %0.3f ns: %s", $realtime, message);
    endfunction

    function automatic int random_below(input int limit);
        return $unsigned($random(seed)) % limit;
    endfunction

    function automatic int charge_length(input int setting);
        return setting < FAST_CHARGE_FLOOR ? FAST_CHARGE_FLOOR : setting;
    endfunction

    // Stimulus timing
    // Every wake and count change lands at least GUARD_PS away from a rising
    // clock edge. The edge that samples it is then known, so the model can be
    // exact, while the phase itself is random to the picosecond.
    function automatic int phase_now();
        longint elapsed;
        elapsed = longint'(($realtime - HALF) * 1000.0);
        return int'(elapsed % PERIOD_PS);
    endfunction

    function automatic int random_phase();
        return GUARD_PS + random_below(PERIOD_PS - 2 * GUARD_PS);
    endfunction

    task automatic wait_phase(input int cycles, input int phase_ps);
        int now_ps;
        if (phase_ps < GUARD_PS || phase_ps > PERIOD_PS - GUARD_PS)
            $fatal(1, "phase %0d ps is inside the guard band", phase_ps);
        repeat (cycles) @(posedge clk);
        now_ps = phase_now();
        if (phase_ps < now_ps)
            $fatal(1, "phase %0d ps is already past (now %0d ps)", phase_ps, now_ps);
        #((phase_ps - now_ps) / 1000.0);
    endtask

    // Reference model
    // Wake is taken at every rising edge. The outputs follow the sample from
    // two edges earlier, and fc stays high for the first count edges of a run
    // of high samples, or FAST_CHARGE_FLOOR edges where count is smaller, with
    // count taken at the run's first edge.
    logic [1:0] taken = 2'b00;
    int         high_edges = 0;
    int         charge_edges = 0;
    logic       expected_en = 1'b0;
    logic       expected_fc = 1'b0;

    int   edges_checked = 0;
    int   model_wakes = 0;
    int   charge_cycles = 0;
    int   cut_short = 0;
    int   restarts = 0;
    int   edges_low = 0;
    logic last_fall_cut = 1'b0;

    always @(posedge clk) begin : model
        logic previous_en;
        logic previous_fc;

        previous_en = expected_en;
        previous_fc = expected_fc;
        if (!rst_n) begin
            taken = 2'b00;
            high_edges = 0;
        end else begin
            if (taken[1]) begin
                if (high_edges == 0)
                    charge_edges = charge_length(count);
                if (high_edges < 1000)
                    high_edges++;
            end else begin
                high_edges = 0;
            end
            taken = {taken[0], wake};
        end
        expected_en = high_edges > 0;
        expected_fc = high_edges > 0 && high_edges <= charge_edges;

        // Coverage of the model's own sequence
        if (expected_en && !previous_en) begin
            model_wakes++;
            if (last_fall_cut && edges_low <= 2)
                restarts++;
        end
        if (!expected_en && previous_en) begin
            last_fall_cut = previous_fc;
            if (previous_fc)
                cut_short++;
            edges_low = 0;
        end
        if (!expected_en)
            edges_low++;
        if (expected_fc)
            charge_cycles++;

        #1;
        edges_checked++;
        if (en !== expected_en || fc !== expected_fc)
            fail($sformatf("en %b fc %b, model en %b fc %b", en, fc, expected_en, expected_fc));
    end

    // en must still be low at the second edge after a wake and high at the
    // third. fc is passed back as it stood after the first edge.
    task automatic check_en_rise(input int setting, input string which, output logic first_fc);
        logic second_en;
        @(posedge clk);
        #1;
        first_fc = fc;
        repeat (SYNC_EDGES - 2) @(posedge clk);
        #1;
        second_en = en;
        @(posedge clk);
        #1;
        if (second_en !== 1'b0 || en !== 1'b1)
            fail($sformatf("count %0d: %s wake gave en %b then %b at edges %0d and %0d", setting,
                           which, second_en, en, SYNC_EDGES - 1, SYNC_EDGES));
    endtask

    task automatic count_charge(output int cycles);
        cycles = 0;
        while (fc === 1'b1 && cycles < 20) begin
            cycles++;
            @(posedge clk);
            #1;
        end
    endtask

    // Directed wake for one count
    // A plain wake, then a wake that dips low for one sampled edge halfway
    // through the fast charge and must start the count again.
    task automatic directed_wake(input int setting);
        int   cycles;
        int   dip;
        int   length;
        logic first_fc;

        length = charge_length(setting);

        wait_phase(1, 8000);
        count = setting;
        wait_phase(2, 12000);
        wake = 1'b1;
        check_en_rise(setting, "first", first_fc);
        if (first_fc !== 1'b0)
            fail($sformatf("count %0d: fc %b ahead of en", setting, first_fc));

        // The running fast charge must keep the count it started with
        wait_phase(0, GUARD_PS + 1000);
        count = ~setting;
        count_charge(cycles);
        if (cycles != length)
            fail($sformatf("count %0d: fc high for %0d cycles, expected %0d", setting, cycles,
                           length));
        wait_phase(4, 20000);
        wake = 1'b0;

        wait_phase(6, 5000);
        count = setting;
        wake = 1'b1;
        dip = length / 2;
        wait_phase(dip, 25000);
        wake = 1'b0;
        wait_phase(1, 25000);
        wake = 1'b1;
        check_en_rise(setting, "second", first_fc);
        if (first_fc !== 1'b1)
            fail($sformatf("count %0d: fast charge over before the dip reached it", setting));
        count_charge(cycles);
        if (cycles != length)
            fail($sformatf("count %0d: fc high for %0d cycles after the restart, expected %0d",
                           setting, cycles, length));
        wait_phase(3, 15000);
        wake = 1'b0;
        wait_phase(5, 15000);
    endtask

    // Random wake sequence
    int short_pulses = 0;
    int single_edge_pulses = 0;

    task automatic random_event();
        int choice;
        int first;

        choice = random_below(100);
        if (choice < 45) begin
            wait_phase(1 + random_below(20), random_phase());
            wake = ~wake;
        end else if (choice < 58) begin
            // Pulse between two edges, which no edge samples
            first = GUARD_PS + random_below(PERIOD_PS / 2 - GUARD_PS);
            wait_phase(1, first);
            wake = ~wake;
            wait_phase(0, first + 100 + random_below(PERIOD_PS - GUARD_PS - first - 100));
            wake = ~wake;
            short_pulses++;
        end else if (choice < 72) begin
            wait_phase(1, random_phase());
            wake = ~wake;
            wait_phase(1, random_phase());
            wake = ~wake;
            single_edge_pulses++;
        end else if (choice < 88) begin
            wait_phase(1 + random_below(4), random_phase());
            count = random_below(16);
        end else if (wake) begin
            wait_phase(1 + random_below(6), random_phase());
            wake = 1'b0;
            wait_phase(1 + random_below(2), random_phase());
            wake = 1'b1;
        end
    endtask

    initial begin
        wait_phase(3, 10000);
        rst_n = 1'b1;

        for (int setting = 0; setting < 16; setting++)
            directed_wake(setting);

        for (int index = 0; index < RANDOM_EVENTS; index++)
            random_event();
        wait_phase(1, 10000);
        wake = 1'b0;
        wait_phase(SYNC_EDGES + 2, 10000);

        // A sequence that never reached a case is a failed check
        $display("edges checked = %0d, wakes = %0d, fast-charge cycles = %0d", edges_checked,
                 model_wakes, charge_cycles);
        $display("fast charges cut short = %0d, restarted = %0d, short pulses = %0d, single-edge pulses = %0d",
                 cut_short, restarts, short_pulses, single_edge_pulses);
        if (model_wakes == 0 || charge_cycles == 0 || cut_short == 0 || restarts == 0
                || short_pulses == 0 || single_edge_pulses == 0)
            fail("the sequence missed a case it must cover");

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
