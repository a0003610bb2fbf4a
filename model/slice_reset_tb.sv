// Reset test: no output of slice_sequencer or of the four models is unknown while EN is low
`timescale 1ns / 1ps

module slice_reset_tb;

    localparam real HALF_PERIOD = 500.0;
    localparam int  CYCLE_LIMIT = 3000;

    logic       clk;
    logic       en;
    logic       mode;
    logic [5:0] persist;

    real  iin[4];
    real  rload[4];
    real  vin[4], vout[4], ishunt[4];
    logic [3:0] us, rdy, pass_en, tripped, pg;
    logic [3:0] pg_held;
    logic [3:0] pg_pin;
    logic [3:0] domain_en;
    logic       done, fault;

    assign pg_pin = pg & ~pg_held;

    for (genvar index = 0; index < 4; index++) begin : slot
        weave_shunt_model dut (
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

    // 0.9 mA leaves US high and RDY low with the pass off, 2 mA only RDY low, 12 mA neither
    real lines[3];

    initial begin
        lines[0] = 0.9e-3;
        lines[1] = 2.0e-3;
        lines[2] = 12.0e-3;
    end

    int unknowns = 0;
    int cycles = 0;

    // Zero-time loop guard, as in the module's own reset test
    realtime toggle_time = -1.0;
    int      toggles = 0;

    always @(rdy) begin
        if ($realtime == toggle_time) begin
            toggles++;
            if (toggles == 1000)
                $fatal(1, "RDY toggled 1000 times at %0.3f ns", $realtime);
        end else begin
            toggle_time = $realtime;
            toggles = 0;
        end
    end

    function automatic int count_unknown(input logic [3:0] value);
        int count;
        count = 0;
        foreach (value[bit_index])
            if (value[bit_index] !== 1'b0 && value[bit_index] !== 1'b1)
                count++;
        return count;
    endfunction

    task automatic sample(input string name);
        unknowns += count_unknown(domain_en) + count_unknown({3'b000, done}) + count_unknown({3'b000, fault})
                    + count_unknown(pass_en) + count_unknown(tripped) + count_unknown(pg)
                    + count_unknown(rdy) + count_unknown(us);
        $display("case %s: sequencer DOMAIN_EN %b DONE %b FAULT %b, modules PASS_EN %b TRIPPED %b PG %b RDY %b US %b",
                 name, domain_en, done, fault, pass_en, tripped, pg, rdy, us);
    endtask

    task automatic cycle(input int count = 1);
        repeat (count) begin
            #(HALF_PERIOD) clk = 1'b1;
            #(HALF_PERIOD) clk = 1'b0;
            cycles++;
            if (cycles > CYCLE_LIMIT)
                $fatal(1, "more than %0d clock cycles", CYCLE_LIMIT);
        end
    endtask

    task automatic set_lines(input real line);
        foreach (iin[index]) begin
            iin[index] = line;
            rload[index] = 1.0e3;
        end
    endtask

    // Every line and MODE with EN low, the clock running or standing at a level
    task automatic sweep(input string clock, input logic level);
        foreach (lines[line])
            for (int start_mode = 0; start_mode < 2; start_mode++) begin
                set_lines(lines[line]);
                mode = start_mode[0];
                if (clock == "running") begin
                    cycle(2);
                end else begin
                    clk = level;
                    #(2 * HALF_PERIOD);
                end
                sample($sformatf("en_low_clock_%s_line_%0.1f_ma_mode_%0d", clock, lines[line] * 1.0e3, start_mode));
            end
    endtask

    task automatic release_enable(input logic start_mode);
        set_lines(12.0e-3);
        pg_held = 4'b0000;
        mode = start_mode;
        en = 1'b1;
    endtask

    task automatic drop_enable(input string name);
        en = 1'b0;
        #1;
        sample(name);
    endtask

    initial begin
        clk = 1'b0;
        en = 1'b0;
        mode = 1'b0;
        persist = 6'd8;
        pg_held = 4'b0000;
        set_lines(12.0e-3);
        #0.001;
        sample("time_0_before_any_clock_edge");

        // EN low throughout

        sweep("stopped", 1'b0);
        sweep("stopped", 1'b1);
        sweep("running", 1'b0);

        // EN falling from each state of the sequence
        release_enable(1'b0);
        cycle(2);
        drop_enable("en_falls_during_the_release");

        release_enable(1'b0);
        cycle(15);
        drop_enable("en_falls_mid_sequence_clock_stopped");

        release_enable(1'b0);
        cycle(15);
        #(HALF_PERIOD) clk = 1'b1;
        #100;
        drop_enable("en_falls_mid_sequence_clock_high");
        #(HALF_PERIOD - 101) clk = 1'b0;

        release_enable(1'b1);
        cycle(10);
        drop_enable("en_falls_after_done_all_at_once");

        release_enable(1'b0);
        cycle(60);
        drop_enable("en_falls_after_done_sequenced");

        release_enable(1'b0);
        pg_held = 4'b0100;
        cycle(200);
        drop_enable("en_falls_after_timeout");

        release_enable(1'b0);
        cycle(120);
        rload[3] = 163.0;
        cycle(20);
        drop_enable("en_falls_after_trip_by_flag");

        release_enable(1'b0);
        cycle(15);
        iin[0] = 2.0e-3;
        #1;
        drop_enable("en_falls_during_brownout");
        cycle(3);
        sample("three_edges_after_en_falls_during_brownout");

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
