// en acts directly on the clock input and holds every flop in reset, so
// nothing toggles while the pump is disabled.
module pump_ctrl (
    input  logic clk,
    input  logic en,
    input  logic range_sel,
    input  logic ov,
    input  logic bias_ok,
    output logic clk_pump,
    output logic range_hi
);

    logic clk_in;
    logic [1:0] run_sync;
    logic [1:0] ov_sync;
    logic [1:0] range_sync;
    logic gate_en;
    logic gate_latch;

    assign clk_in = clk & en;

    // synchronizers
    always_ff @(posedge clk_in or negedge en) begin
        if (!en) begin
            run_sync   <= 2'b00;
            ov_sync    <= 2'b00;
            range_sync <= 2'b00;
        end else begin
            run_sync   <= {run_sync[0], bias_ok};
            ov_sync    <= {ov_sync[0], ov};
            range_sync <= {range_sync[0], range_sel};
        end
    end

    // clock gate
    assign gate_en = run_sync[1] & ~ov_sync[1];

    always_latch begin
        if (!clk_in) gate_latch = gate_en;
    end

    assign clk_pump = clk_in & gate_latch;
    assign range_hi = range_sync[1];

endmodule
