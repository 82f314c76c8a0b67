// SAR control of the 10-bit converter, one conversion in a frame of 16 clock cycles.
// The switches track in cycles 0 to 3, and the comparator decides in the low halves of
// cycles 4 to 13. From cycle 5 on every rising edge takes one decision and steps both
// arrays, and cycle 14 loads the code into dout with valid high for that cycle.
// With hold_test high at the frame boundary the switches stay open and the held charge
// is converted again, always from the initial array state.
module sar_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        hold_test,
    input  logic        comp_p,
    input  logic        comp_n,
    output logic        sample,
    output logic        comp_clk,
    output logic [16:0] ctl_p,
    output logic [16:0] ctl_n,
    output logic [9:0]  dout,
    output logic        valid
);

    logic [3:0] cycle;
    logic       tracking;
    logic [7:0] lowered_p;
    logic [7:0] lowered_n;
    logic       raised_p;
    logic       raised_n;
    logic       evaluate;
    logic       clk_n;
    logic       gated_clk;
    logic       load_clk;

    // frame sequence
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle     <= 4'd15;
            tracking  <= 1'b0;
            lowered_p <= '0;
            lowered_n <= '0;
            raised_p  <= 1'b0;
            raised_n  <= 1'b0;
            valid     <= 1'b0;
        end else begin
            cycle <= cycle + 4'd1;
            valid <= (cycle == 4'd13);

            // back to mid-scale in every frame, tracking or not
            if (cycle == 4'd15) begin
                tracking  <= !hold_test;
                lowered_p <= '0;
                lowered_n <= '0;
                raised_p  <= 1'b0;
                raised_n  <= 1'b0;
            end

            if (cycle == 4'd3)
                tracking <= 1'b0;

            // d9 to d2 step the halves of 128 down to 1 unit
            if (cycle >= 4'd4 && cycle <= 4'd11) begin
                lowered_p[11 - cycle] <= comp_p;
                lowered_n[11 - cycle] <= !comp_p;
            end

            // d1 moves the single unit of the lower side only
            if (cycle == 4'd12) begin
                raised_p <= !comp_p;
                raised_n <= comp_p;
            end
        end
    end

    // result register on its own gated clock, which rises only at the edge of cycle 14
    always_ff @(posedge load_clk or negedge rst_n) begin
        if (!rst_n)
            dout <= '0;
        else
            dout <= {lowered_p, raised_n, comp_p};
    end

    // A step lowers the vref half of one side and raises the ground half of the other
    // together, so each raised half is the complement of the other side's lowered half.
    assign ctl_p = {!raised_p, ~lowered_n, lowered_p};
    assign ctl_n = {!raised_n, ~lowered_p, lowered_n};

    assign evaluate = (cycle >= 4'd4) && (cycle <= 4'd13);

    // clock gates
    sky130_fd_sc_hd__dlclkp_1 load_gate (.CLK(clk), .GATE(cycle == 4'd13), .GCLK(load_clk));

    // Kit cells on the two analog control lines, so that synthesis leaves the clock path
    // alone and both lines get a drive of size 2. The AND with rst_n keeps comp_clk low
    // in power-down even if clk stops low, when the gate's latch would hold its last value.
    sky130_fd_sc_hd__clkinv_1 clock_inverter (.A(clk), .Y(clk_n));
    sky130_fd_sc_hd__dlclkp_1 clock_gate (.CLK(clk_n), .GATE(evaluate), .GCLK(gated_clk));
    sky130_fd_sc_hd__and2_2 comp_clk_driver (.A(gated_clk), .B(rst_n), .X(comp_clk));
    sky130_fd_sc_hd__buf_2 sample_driver (.A(tracking), .X(sample));

endmodule
