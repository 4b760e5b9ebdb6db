`timescale 1ns / 1ps

module pump_ctrl_tb;

    logic clk = 1'b0;
    logic en;
    logic range_sel = 1'b0;
    logic ov = 1'b0;
    logic bias_ok = 1'b0;
    wire clk_pump;
    wire range_hi;

    realtime half_period = 25.0;
    realtime clk_rose = -1.0;
    realtime clk_fell = -1.0;
    realtime pump_rose = -1.0;

    int unsigned checks = 0;
    int unsigned failures = 0;
    int seed = 1729;

    pump_ctrl dut (
        .clk(clk),
        .en(en),
        .range_sel(range_sel),
        .ov(ov),
        .bias_ok(bias_ok),
        .clk_pump(clk_pump),
        .range_hi(range_hi)
    );

    task automatic fail(input string what);
        failures++;
        $display("fail: %t %s", $realtime, what);
    endtask

    // clock
    // the edge times are stored ahead of the edge, so that every monitor
    // woken by the edge already sees them
    initial begin
        forever begin
            #(half_period);
            clk_rose = $realtime;
            clk = 1'b1;
            #(half_period);
            clk_fell = $realtime;
            clk = 1'b0;
        end
    end

    // reference model
    // inputs are kept as sampled at every rising clk edge since the last
    // enable: range_hi shows the sample one edge back, and an edge's pulse is
    // passed when bias_ok was high and ov low at the sample two edges back
    logic bias_seen[$];
    logic ov_seen[$];
    logic range_seen[$];

    always @(en) begin
        if (en !== 1'b1) begin
            bias_seen.delete();
            ov_seen.delete();
            range_seen.delete();
        end
    end

    always @(posedge clk) begin
        if (en === 1'b1) begin
            bias_seen.push_back(bias_ok);
            ov_seen.push_back(ov);
            range_seen.push_back(range_sel);
        end
    end

    function automatic logic model_pulse();
        int edges = bias_seen.size();
        return edges >= 3 && bias_seen[edges - 3] === 1'b1 && ov_seen[edges - 3] === 1'b0;
    endfunction

    function automatic logic model_range();
        int edges = range_seen.size();
        return edges >= 2 && range_seen[edges - 2] === 1'b1;
    endfunction

    // coverage
    int unsigned enables = 0;
    int unsigned disables = 0;
    int unsigned open_disables = 0;
    int unsigned bias_losses = 0;
    int unsigned bias_returns = 0;
    int unsigned ov_rises = 0;
    int unsigned ov_releases = 0;
    int unsigned range_rises = 0;
    int unsigned range_falls = 0;
    int unsigned gate_openings = 0;
    int unsigned gate_closings = 0;
    int unsigned pulses = 0;
    int unsigned slow_pulses = 0;
    logic last_pulse = 1'b0;

    always @(posedge en) enables++;
    always @(negedge en) if ($realtime > 2.0) begin
        disables++;
        if (last_pulse) open_disables++;
        last_pulse = 1'b0;
    end
    always @(negedge bias_ok) if (en === 1'b1) bias_losses++;
    always @(posedge bias_ok) if (en === 1'b1) bias_returns++;
    always @(posedge ov) if (en === 1'b1) ov_rises++;
    always @(negedge ov) if (en === 1'b1) ov_releases++;
    always @(posedge range_sel) if (en === 1'b1) range_rises++;
    always @(negedge range_sel) if (en === 1'b1) range_falls++;

    // output checks in the middle of each phase
    // stimulus moves at a quarter and three quarters of a phase, away from
    // both the edges and these checks
    task automatic compare(input logic pulse, input string phase);
        logic range_expected = model_range();
        checks += 2;
        if (clk_pump !== pulse)
            fail($sformatf("clk_pump is %b in the %s phase, the model gives %b", clk_pump, phase, pulse));
        if (range_hi !== range_expected)
            fail($sformatf("range_hi is %b in the %s phase, the model gives %b", range_hi, phase, range_expected));
    endtask

    always @(posedge clk) begin
        logic pulse;
        #(half_period / 2.0);
        pulse = en === 1'b1 && model_pulse();
        compare(pulse, "high");
        if (pulse && !last_pulse) gate_openings++;
        if (!pulse && last_pulse) gate_closings++;
        if (pulse) pulses++;
        if (pulse && half_period > 50.0) slow_pulses++;
        last_pulse = pulse;
    end

    always @(negedge clk) begin
        #(half_period / 2.0);
        compare(1'b0, "low");
    end

    // clk_pump pulses against clk pulses
    // separate edge monitors read only clk and the edge times, so a pulse of
    // zero width, whose two edges fall in one time step, is still seen
    always @(posedge clk_pump) begin
        checks++;
        pump_rose = $realtime;
        if (clk !== 1'b1 || $realtime != clk_rose)
            fail("clk_pump rose away from a rising clk edge");
    end

    always @(negedge clk_pump) begin
        if ($realtime > 2.0) begin
            checks++;
            if (clk !== 1'b0 || $realtime != clk_fell)
                fail("clk_pump fell away from a falling clk edge");
            else if (pump_rose != clk_rose)
                fail($sformatf("clk_pump rose at %.3f ns, not with clk at %.3f ns", pump_rose, clk_rose));
        end
    end

    // stimulus
    task automatic low_phase(input int cycles = 1);
        repeat (cycles) @(negedge clk);
        #(half_period / 4.0);
    endtask

    task automatic high_phase(input int cycles = 1);
        repeat (cycles) @(posedge clk);
        #(half_period * 0.75);
    endtask

    // en moves in the low phase only, because falling in the high phase it
    // cuts an open pulse short, as an asynchronous disable must
    task automatic random_cycle();
        int draw = $unsigned($random(seed)) % 64;
        if (en === 1'b1) begin
            if (draw < 8) bias_ok = ~bias_ok;
            else if (draw < 16) ov = ~ov;
            else if (draw < 20) range_sel = ~range_sel;
            else if (draw == 20) en = 1'b0;
            else if (draw == 21) begin
                high_phase();
                bias_ok = ~bias_ok;
            end
            else if (draw == 22) begin
                high_phase();
                ov = ~ov;
            end
        end else if (draw < 16) en = 1'b1;
        else if (draw < 24) bias_ok = ~bias_ok;
        low_phase();
    endtask

    task automatic report_coverage(input string name, input int unsigned count);
        if (count == 0) fail($sformatf("not covered: %s", name));
    endtask

    initial begin
        $timeformat(-9, 3, " ns", 0);

        // reset from an unknown en
        #1 en = 1'b0;
        low_phase(3);

        // enable, then bias_ok
        en = 1'b1;
        low_phase(3);
        bias_ok = 1'b1;
        low_phase(6);

        // range up and down
        range_sel = 1'b1;
        low_phase(4);
        high_phase();
        range_sel = 1'b0;
        low_phase(4);
        range_sel = 1'b1;
        low_phase(4);

        // over-voltage held, then one cycle long
        ov = 1'b1;
        low_phase(5);
        ov = 1'b0;
        low_phase(5);
        high_phase();
        ov = 1'b1;
        high_phase();
        ov = 1'b0;
        low_phase(5);

        // bias_ok lost and regained
        bias_ok = 1'b0;
        low_phase(4);
        bias_ok = 1'b1;
        low_phase(4);
        high_phase();
        bias_ok = 1'b0;
        high_phase();
        bias_ok = 1'b1;
        low_phase(5);

        // disable with the gate open, enable again
        en = 1'b0;
        low_phase(3);
        en = 1'b1;
        low_phase(6);

        // low range at the slow clock
        half_period = 200.0;
        low_phase(2);
        range_sel = 1'b0;
        low_phase(5);
        ov = 1'b1;
        low_phase(3);
        ov = 1'b0;
        low_phase(5);
        range_sel = 1'b1;
        low_phase(3);
        half_period = 25.0;
        low_phase(4);

        // random inputs
        repeat (600) random_cycle();

        report_coverage("enable", enables);
        report_coverage("disable", disables);
        report_coverage("disable with the gate open", open_disables);
        report_coverage("bias_ok lost", bias_losses);
        report_coverage("bias_ok regained", bias_returns);
        report_coverage("ov asserted", ov_rises);
        report_coverage("ov released", ov_releases);
        report_coverage("range raised", range_rises);
        report_coverage("range lowered", range_falls);
        report_coverage("gate opened", gate_openings);
        report_coverage("gate closed", gate_closings);
        report_coverage("pulse at the slow clock", slow_pulses);

        $display("logic bench: checks %0d pulses %0d failures %0d", checks, pulses, failures);
        $finish(0);
    end

endmodule
