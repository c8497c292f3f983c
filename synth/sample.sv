// Small design made only of the cells of the CI sample.
module whetau_sample (
    input  logic       clk,
    input  logic       async_in,
    input  logic [3:0] data,
    input  logic       clock_enable,
    output logic       synced,
    output logic [3:0] registered,
    output logic [3:0] count,
    output logic       count_top
);

    // SYNCHRONISER
    logic meta;

    always_ff @(posedge clk) begin
        meta   <= async_in;
        synced <= meta;
    end

    // PLAIN REGISTER
    always_ff @(posedge clk)
        registered <= data;

    // CLOCK-GATED COUNTER
    logic gated_clk;

    sky130_fd_sc_hd__dlclkp_2 clock_gate (
        .CLK(clk),
        .GATE(clock_enable),
        .GCLK(gated_clk)
    );

    always_ff @(posedge gated_clk)
        count <= count + 4'd1;

    // Launched behind the clock gate and captured on clk, so a timed path crosses the gate.
    always_ff @(posedge clk)
        count_top <= count[3];

endmodule
