// Self-checking testbench of slice_sequencer driving four real-number models of weave_shunt
`timescale 1ns / 1ps

module slice_tb;

    localparam real HALF_PERIOD = 500.0;
    localparam int  CYCLE_LIMIT = 12000;
    localparam int  TOGGLE_LIMIT = 1000;

    // each module's quarter of a 48 mA line; 163 ohm leaves the shunt below its trip point
    localparam real LINE = 12.0e-3;
    localparam real WEAK_LINE = 2.0e-3;
    localparam real DEAD_LINE = 0.9e-3;
    localparam real LIGHT_LOAD = 1.0e3;
    localparam real TRIP_LOAD = 163.0;

    // edges from EN to the first domain, from a PG to the next domain or to DONE, and from
    // an enable to FAULT when its PG never comes
    localparam int RELEASE_EDGES = 3;
    localparam int STEP_EDGES = 8;
    localparam int DONE_EDGES = 3;
    localparam int TIMEOUT_EDGES = 127;
    localparam int FAULT_EDGES = TIMEOUT_EDGES + 2;
    localparam int TRIP_EDGES = 2;

    // waits for an event are bounded by this many cycles
    localparam int WAIT_LIMIT = 400;

    logic       clk;
    logic       en;
    logic       mode;
    logic [5:0] persist = 6'd8;

    real  iin[4];
    real  rload[4];
    real  vin[4], vout[4], ishunt[4];
    logic [3:0] us, rdy, pass_en, tripped, pg;

    // a PG wire held low between a module and the sequencer, for a domain that never gets good
    logic [3:0] pg_held = 4'b0000;
    logic [3:0] pg_pin;

    logic [3:0] domain_en;
    logic       done, fault;

    assign pg_pin = pg & ~pg_held;

    // Module 2's bias reports ready at 2.2 V, as it can on a slow line ramp, so that its US can
    // be high while its RDY is high.
    localparam real RDY_LEVEL = 2.4;
    localparam real EARLY_RDY_LEVEL = 2.2;

    for (genvar index = 0; index < 4; index++) begin : slot
        weave_shunt_model #(
            .VRDY_V(index == 2 ? EARLY_RDY_LEVEL : RDY_LEVEL)
        ) dut (
            .IIN(iin[index]),
            .RLOAD(rload[index]),
            .CLK(clk),
            .EN(domain_en[index]),
            .PERSIST(persist),
            .VIN(vin[index]),
            .VOUT(vout[index]),
            .ISHUNT(ishunt[index]),
            .US(us[index]),
            .RDY(rdy[index]),
            .PASS_EN(pass_en[index]),
            .TRIPPED(tripped[index]),
            .PG(pg[index])
        );
    end

    slice_sequencer sequencer (
        .CLK(clk),
        .EN(en),
        .MODE(mode),
        .RDY(rdy),
        .US(us),
        .PG(pg_pin),
        .TRIPPED(tripped),
        .DOMAIN_EN(domain_en),
        .DONE(done),
        .FAULT(fault)
    );

    // Bookkeeping
    string case_name;
    int    failures = 0;
    int    case_checks;
    int    case_failures;
    int    cycles = 0;

    // Edge log
    // Rising clock edges are numbered, and each rise of a PG pin, an enable, DONE and FAULT
    // records the number of the last edge. An output that a clock edge sets carries that
    // edge's own number.
    int edges = 0;
    int pg_edge[4];
    int enable_edge[4];
    int tripped_edge[4];
    int done_edge;
    int fault_edge;
    int out_of_order;

    always @(posedge clk) edges++;
    always @(posedge done) done_edge = edges;
    always @(posedge fault) fault_edge = edges;

    for (genvar index = 0; index < 4; index++) begin : watch
        always @(posedge pg_pin[index]) pg_edge[index] = edges;
        always @(posedge tripped[index]) tripped_edge[index] = edges;
        always @(posedge domain_en[index]) begin
            enable_edge[index] = edges;
            if (index > 0 && mode === 1'b0 && pg_pin[index - 1] !== 1'b1)
                out_of_order++;
        end
    end

    task automatic clear_log();
        foreach (pg_edge[index]) begin
            pg_edge[index] = -1;
            enable_edge[index] = -1;
            tripped_edge[index] = -1;
        end
        done_edge = -1;
        fault_edge = -1;
        out_of_order = 0;
    endtask

    // Zero-time loop guard
    // RDY gates PASS_EN, which moves VIN and so RDY, all without delay. A loop within one time
    // step stops the run, since the bench cannot end otherwise.
    realtime toggle_time = -1.0;
    int      toggles = 0;

    always @(rdy) begin
        if ($realtime == toggle_time) begin
            toggles++;
            if (toggles == TOGGLE_LIMIT)
                $fatal(1, "RDY toggled %0d times at %0.3f ns", TOGGLE_LIMIT, $realtime);
        end else begin
            toggle_time = $realtime;
            toggles = 0;
        end
    end

    task automatic begin_case(input string name);
        case_name = name;
        case_checks = 0;
        case_failures = 0;
    endtask

    task automatic end_case();
        if (case_failures == 0)
            $display("case %s: pass, %0d checks", case_name, case_checks);
        else
            $display("case %s: FAIL, %0d of %0d checks", case_name, case_failures, case_checks);
    endtask

    task automatic check(input string what, input logic actual, input logic expected);
        case_checks++;
        if (actual !== expected) begin
            case_failures++;
            failures++;
            $display("  %s: expected %b, got %b at %0.3f ns", what, expected, actual, $realtime);
        end
    endtask

    task automatic check_bits(input string what, input logic [3:0] actual, input logic [3:0] expected);
        case_checks++;
        if (actual !== expected) begin
            case_failures++;
            failures++;
            $display("  %s: expected %b, got %b at %0.3f ns", what, expected, actual, $realtime);
        end
    endtask

    task automatic check_count(input string what, input int actual, input int expected);
        case_checks++;
        if (actual != expected) begin
            case_failures++;
            failures++;
            $display("  %s: expected %0d, got %0d at %0.3f ns", what, expected, actual, $realtime);
        end
    endtask

    // Clock
    // A cycle is a low half, a rising edge, a high half and a falling edge, so the testbench
    // changes its inputs half a period away from the rising edges.
    task automatic cycle(input int count = 1);
        repeat (count) begin
            #(HALF_PERIOD) clk = 1'b1;
            #(HALF_PERIOD) clk = 1'b0;
            cycles++;
            if (cycles > CYCLE_LIMIT)
                $fatal(1, "more than %0d clock cycles", CYCLE_LIMIT);
        end
    endtask

    task automatic cycle_to_edge(input int edge_number);
        for (int step = 0; step < WAIT_LIMIT && edges < edge_number; step++)
            cycle();
    endtask

    // With no clock edge, 1 ns is long enough for every asynchronous path.
    task automatic settle();
        #1;
    endtask

    task automatic wait_stopped(input real time_ns);
        #(time_ns);
    endtask

    // Bounded waits, each checking that its event came
    task automatic wait_enable(input string what, input int index);
        for (int step = 0; step < WAIT_LIMIT && domain_en[index] !== 1'b1; step++)
            cycle();
        check(what, domain_en[index], 1'b1);
    endtask

    task automatic wait_done(input string what);
        for (int step = 0; step < WAIT_LIMIT && done !== 1'b1 && fault !== 1'b1; step++)
            cycle();
        check(what, done, 1'b1);
    endtask

    task automatic wait_fault(input string what);
        for (int step = 0; step < WAIT_LIMIT && fault !== 1'b1; step++)
            cycle();
        check(what, fault, 1'b1);
    endtask

    // Common steps
    task automatic shut_down(input logic start_mode);
        en = 1'b0;
        foreach (iin[index]) begin
            iin[index] = LINE;
            rload[index] = LIGHT_LOAD;
        end
        pg_held = 4'b0000;
        mode = start_mode;
        wait_stopped(2 * HALF_PERIOD);
        clear_log();
    endtask

    task automatic check_cleared(input string when);
        check_bits({"DOMAIN_EN ", when}, domain_en, 4'b0000);
        check({"DONE ", when}, done, 1'b0);
        check({"FAULT ", when}, fault, 1'b0);
        check_bits({"module PASS_EN ", when}, pass_en, 4'b0000);
        check_bits({"module TRIPPED ", when}, tripped, 4'b0000);
        check({"sequencer idle ", when}, sequencer.phase == sequencer.IDLE, 1'b1);
        check({"release cleared ", when}, sequencer.enable_sync, 1'b0);
    endtask

    // the whole sequence, from EN to DONE, with the edge of every step
    task automatic check_sequence(input string label);
        int release_edge;
        release_edge = edges;
        en = 1'b1;
        wait_done({"DONE ", label});
        cycle(2);
        check_count({"domain 0 edges after EN ", label}, enable_edge[0] - release_edge, RELEASE_EDGES);
        if (mode) begin
            for (int index = 1; index < 4; index++)
                check_count($sformatf("domain %0d with domain 0 %s", index, label), enable_edge[index], enable_edge[0]);
            check_count({"DONE edges after the last PG ", label},
                        done_edge - last_pg_edge(), DONE_EDGES);
        end else begin
            for (int index = 1; index < 4; index++)
                check_count($sformatf("domain %0d edges after PG %0d %s", index, index - 1, label),
                            enable_edge[index] - pg_edge[index - 1], STEP_EDGES);
            check_count({"domains enabled before the previous PG ", label}, out_of_order, 0);
            check_count({"DONE edges after PG 3 ", label}, done_edge - pg_edge[3], DONE_EDGES);
        end
        check_bits({"DOMAIN_EN after DONE ", label}, domain_en, 4'b1111);
        check_bits({"PG after DONE ", label}, pg, 4'b1111);
        check({"FAULT after DONE ", label}, fault, 1'b0);
    endtask

    function automatic int last_pg_edge();
        int result;
        result = pg_edge[0];
        foreach (pg_edge[index])
            if (pg_edge[index] > result)
                result = pg_edge[index];
        return result;
    endfunction

    // Cases
    task automatic case_sequenced();
        begin_case("sequenced_start");
        shut_down(1'b0);
        check_cleared("with EN low");
        check_sequence("in order");
        cycle(200);
        check("DONE held 200 cycles on", done, 1'b1);
        check_bits("DOMAIN_EN held 200 cycles on", domain_en, 4'b1111);
        check("FAULT 200 cycles on", fault, 1'b0);
        end_case();
    endtask

    task automatic case_all_at_once();
        begin_case("all_at_once_start");
        shut_down(1'b1);
        check_sequence("all at once");
        end_case();
    endtask

    task automatic case_mode_read_once();
        begin_case("mode_read_at_the_first_enable");
        shut_down(1'b0);
        en = 1'b1;
        wait_enable("domain 0", 0);
        mode = 1'b1;
        check_bits("DOMAIN_EN after MODE rises mid-sequence", domain_en, 4'b0001);
        wait_done("DONE");
        check_count("domain 3 edges after PG 2", enable_edge[3] - pg_edge[2], STEP_EDGES);
        end_case();
    endtask

    // A PG released just before the sampling edge counts, one released just after does not.
    task automatic case_timeout_boundary();
        begin_case("timeout_pg_released_before_edge_127");
        shut_down(1'b0);
        pg_held = 4'b0010;
        en = 1'b1;
        wait_enable("domain 1", 1);
        cycle_to_edge(enable_edge[1] + TIMEOUT_EDGES - 1);
        pg_held = 4'b0000;
        wait_done("DONE");
        check("FAULT", fault, 1'b0);
        check_count("domain 2 edges after PG 1", enable_edge[2] - pg_edge[1], STEP_EDGES);
        end_case();

        begin_case("timeout_pg_released_after_edge_127");
        shut_down(1'b0);
        pg_held = 4'b0010;
        en = 1'b1;
        wait_enable("domain 1", 1);
        cycle_to_edge(enable_edge[1] + TIMEOUT_EDGES);
        pg_held = 4'b0000;
        wait_fault("FAULT");
        check_count("FAULT edges after enable 1", fault_edge - enable_edge[1], FAULT_EDGES);
        cycle(20);
        check_bits("DOMAIN_EN after the timeout", domain_en, 4'b0011);
        check("DONE after the timeout", done, 1'b0);
        end_case();
    endtask

    task automatic case_never_good(input logic start_mode, input int index);
        logic [3:0] expected;
        string label;
        label = start_mode ? "all_at_once" : "sequenced";
        begin_case($sformatf("domain_%0d_never_good_%s", index, label));
        shut_down(start_mode);
        pg_held[index] = 1'b1;
        en = 1'b1;
        wait_fault("FAULT");
        check_count($sformatf("FAULT edges after enable %0d", index), fault_edge - enable_edge[index], FAULT_EDGES);
        expected = start_mode ? 4'b1111 : 4'((1 << (index + 1)) - 1);
        check_bits("DOMAIN_EN at FAULT", domain_en, expected);
        cycle(300);
        check_bits("DOMAIN_EN 300 cycles after FAULT", domain_en, expected);
        check("FAULT held", fault, 1'b1);
        check("DONE", done, 1'b0);
        check("sequencer stopped", sequencer.phase == sequencer.STOPPED, 1'b1);
        check_bits("module TRIPPED", tripped, 4'b0000);
        en = 1'b0;
        settle();
        check_cleared("at once after EN low");
        end_case();
    endtask

    task automatic case_en_falls(input logic clock_high);
        begin_case(clock_high ? "en_falls_mid_sequence_clock_high" : "en_falls_mid_sequence_clock_low");
        shut_down(1'b0);
        en = 1'b1;
        wait_enable("domain 1", 1);
        cycle(3);
        check_bits("DOMAIN_EN before EN falls", domain_en, 4'b0011);
        if (clock_high) begin
            #(HALF_PERIOD) clk = 1'b1;
            #(HALF_PERIOD / 2) en = 1'b0;
            settle();
            check_cleared("at once after EN low, clock high");
            #(HALF_PERIOD / 2 - 1) clk = 1'b0;
        end else begin
            en = 1'b0;
            settle();
            check_cleared("at once after EN low");
        end
        cycle(5);
        check_cleared("five edges after EN low");
        clear_log();
        check_sequence("after the next release");
        end_case();
    endtask

    task automatic case_clock_stopped();
        begin_case("clock_stopped");
        shut_down(1'b0);
        en = 1'b1;
        wait_stopped(10000);
        check_bits("DOMAIN_EN with EN high and no clock", domain_en, 4'b0000);
        check("release with EN high and no clock", sequencer.enable_sync, 1'b0);
        clear_log();
        en = 1'b0;
        settle();
        en = 1'b1;
        check_sequence("once the clock runs");

        // stopped while domain 2 waits for its PG, for longer than the timeout in time
        shut_down(1'b0);
        pg_held = 4'b0100;
        en = 1'b1;
        wait_enable("domain 2", 2);
        cycle(5);
        wait_stopped(300000);
        check_bits("DOMAIN_EN while the clock is stopped", domain_en, 4'b0111);
        check("FAULT while the clock is stopped", fault, 1'b0);
        pg_held = 4'b0000;
        wait_stopped(10000);
        check_bits("DOMAIN_EN with PG 2 and no clock", domain_en, 4'b0111);
        wait_done("DONE once the clock restarts");
        check("FAULT once the clock restarts", fault, 1'b0);
        check_count("domain 3 edges after PG 2", enable_edge[3] - pg_edge[2], STEP_EDGES);

        // EN low with the clock stopped
        wait_stopped(5000);
        en = 1'b0;
        settle();
        check_cleared("at once after EN low, clock stopped");
        en = 1'b1;
        wait_stopped(5000);
        check_bits("DOMAIN_EN after EN high, clock stopped", domain_en, 4'b0000);
        end_case();
    endtask

    task automatic case_trip_after_sequence();
        begin_case("module_1_trips_after_the_sequence");
        shut_down(1'b0);
        en = 1'b1;
        wait_done("DONE");
        cycle(80);
        rload[1] = TRIP_LOAD;
        for (int step = 0; step < WAIT_LIMIT && tripped[1] !== 1'b1; step++)
            cycle();
        check("module 1 TRIPPED", tripped[1], 1'b1);
        cycle(TRIP_EDGES);
        check("FAULT two edges after TRIPPED", fault, 1'b1);
        check_count("FAULT edges after TRIPPED", fault_edge - tripped_edge[1], TRIP_EDGES);
        cycle(100);
        check_bits("DOMAIN_EN left as it is", domain_en, 4'b1111);
        check("DONE left high", done, 1'b1);
        check("FAULT held", fault, 1'b1);
        check_bits("PASS_EN of the other modules", pass_en, 4'b1101);
        check_bits("PG of the other modules", pg, 4'b1101);
        rload[1] = LIGHT_LOAD;
        cycle(20);
        check("FAULT with module 1 unloaded", fault, 1'b1);
        check("module 1 still tripped", tripped[1], 1'b1);
        en = 1'b0;
        settle();
        check_cleared("at once after EN low");
        clear_log();
        check_sequence("after the next release");
        end_case();
    endtask

    // Module 0 browns out while domain 1 waits for its PG, or once PG 1 is seen and the
    // sequencer counts down to domain 2.
    task automatic case_trip_during_sequence(input logic stepping);
        string label;
        label = stepping ? "stepping" : "waiting";
        begin_case({"module_0_browns_out_while_", label});
        shut_down(1'b0);
        en = 1'b1;
        wait_enable("domain 1", 1);
        if (stepping) begin
            for (int step = 0; step < WAIT_LIMIT && pg[1] !== 1'b1; step++)
                cycle();
            cycle(DONE_EDGES);
            check("sequencer stepping", sequencer.phase == sequencer.STEP, 1'b1);
        end
        iin[0] = WEAK_LINE;
        settle();
        check("module 0 TRIPPED at once", tripped[0], 1'b1);
        cycle(TRIP_EDGES);
        check("FAULT two edges after TRIPPED", fault, 1'b1);
        cycle(300);
        check_bits("DOMAIN_EN with the sequence stopped", domain_en, 4'b0011);
        check("PG 1 while the sequence is stopped", pg[1], 1'b1);
        check("DONE", done, 1'b0);
        check("sequencer stopped", sequencer.phase == sequencer.STOPPED, 1'b1);
        en = 1'b0;
        settle();
        check_cleared("at once after EN low in the brown-out");
        end_case();
    endtask

    task automatic case_guard(input int index, input real line, input logic ready, input logic flag);
        begin_case($sformatf("wait_for_module_%0d_rdy_%b_us_%b", index, ready, flag));
        shut_down(1'b0);
        iin[index] = line;
        settle();
        check("RDY on the low line", rdy[index], ready);
        check("US on the low line", us[index], flag);
        en = 1'b1;
        cycle(100);
        check_bits("DOMAIN_EN while the module is not ready", domain_en, 4'b0000);
        check("FAULT while the module is not ready", fault, 1'b0);
        iin[index] = LINE;
        settle();
        check("RDY once the line is back", rdy[index], 1'b1);
        check("US once the line is back", us[index], 1'b0);
        cycle(RELEASE_EDGES - 1);
        check_bits("DOMAIN_EN two edges after the line", domain_en, 4'b0000);
        cycle(1);
        check_bits("DOMAIN_EN three edges after the line", domain_en, 4'b0001);
        wait_done("DONE");
        end_case();
    endtask

    // Run
    initial begin
        clk = 1'b0;
        en = 1'b0;
        mode = 1'b0;
        foreach (iin[index]) begin
            iin[index] = LINE;
            rload[index] = LIGHT_LOAD;
        end
        wait_stopped(10);
        case_sequenced();
        case_all_at_once();
        case_mode_read_once();
        case_timeout_boundary();
        for (int index = 0; index < 4; index++)
            case_never_good(1'b0, index);
        case_never_good(1'b1, 3);
        case_en_falls(1'b0);
        case_en_falls(1'b1);
        case_clock_stopped();
        case_trip_after_sequence();
        case_trip_during_sequence(1'b0);
        case_trip_during_sequence(1'b1);
        case_guard(1, WEAK_LINE, 1'b0, 1'b0);
        case_guard(1, DEAD_LINE, 1'b0, 1'b1);
        case_guard(2, DEAD_LINE, 1'b1, 1'b1);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
