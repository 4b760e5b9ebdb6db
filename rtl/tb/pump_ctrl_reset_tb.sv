`timescale 1ns / 1ps

module pump_ctrl_reset_tb;

    logic clk = 1'b0;
    logic stopped_clk = 1'b0;
    logic en_from_x;
    logic en_from_high;
    logic en_stopped;
    logic range_sel;
    logic ov;
    logic bias_ok;

    wire [2:0] clk_pump;
    wire [2:0] range_hi;

    int unsigned samples = 0;
    int unsigned unknown = 0;

    always #25 clk = ~clk;

    // three resets: en from x with the clock running, en from 1 after the
    // flops have clocked in unknown inputs, and en from x with the clock stopped
    pump_ctrl from_x (
        .clk(clk), .en(en_from_x), .range_sel(range_sel), .ov(ov), .bias_ok(bias_ok),
        .clk_pump(clk_pump[0]), .range_hi(range_hi[0])
    );

    pump_ctrl from_high (
        .clk(clk), .en(en_from_high), .range_sel(range_sel), .ov(ov), .bias_ok(bias_ok),
        .clk_pump(clk_pump[1]), .range_hi(range_hi[1])
    );

    pump_ctrl stopped (
        .clk(stopped_clk), .en(en_stopped), .range_sel(range_sel), .ov(ov), .bias_ok(bias_ok),
        .clk_pump(clk_pump[2]), .range_hi(range_hi[2])
    );

    task automatic sample(input string state);
        samples += 6;
        for (int index = 0; index < 3; index++) begin
            if ($isunknown(clk_pump[index])) begin
                unknown++;
                $display("unknown: %t clk_pump of instance %0d is %b, %s", $realtime, index, clk_pump[index], state);
            end
            if ($isunknown(range_hi[index])) begin
                unknown++;
                $display("unknown: %t range_hi of instance %0d is %b, %s", $realtime, index, range_hi[index], state);
            end
        end
    endtask

    initial begin
        $timeformat(-9, 3, " ns", 0);

        // en low with every input unknown
        en_from_high = 1'b1;
        #2;
        en_from_x = 1'b0;
        en_stopped = 1'b0;
        #110;
        en_from_high = 1'b0;
        repeat (40) begin
            #7;
            sample("held in reset");
        end

        // enabled with known inputs
        range_sel = 1'b1;
        ov = 1'b0;
        bias_ok = 1'b1;
        #10;
        en_from_x = 1'b1;
        en_from_high = 1'b1;
        en_stopped = 1'b1;
        repeat (80) begin
            #7;
            sample("enabled");
        end

        $display("reset test: samples %0d unknown %0d", samples, unknown);
        $finish(0);
    end

endmodule
