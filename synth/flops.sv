// Small design with a register of every cell kind that Whetau characterises.
module whetau_flops (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       async_in,
    input  logic       scan_enable,
    input  logic       scan_in,
    input  logic [3:0] data,
    input  logic       load,
    input  logic       clock_enable,
    output logic       synced,
    output logic [3:0] scan_q,
    output logic [3:0] enabled,
    output logic [3:0] cleared,
    output logic [3:0] count,
    output logic       count_top,
    output logic [3:0] latched
);

    // SYNCHRONISER
    logic meta;

    always_ff @(posedge clk) begin
        meta   <= async_in;
        synced <= meta;
    end

    // SCAN CHAIN
    // dfflibmap does not infer scan flops, so the chain is built from the cell itself.
    for (genvar i = 0; i < 4; i++) begin : chain
        sky130_fd_sc_hd__sdfxtp_1 stage (
            .CLK(clk),
            .D(data[i]),
            .SCD(i == 0 ? scan_in : scan_q[i - 1]),
            .SCE(scan_enable),
            .Q(scan_q[i])
        );
    end

    // ENABLE AND RESET REGISTERS
    always_ff @(posedge clk)
        if (load)
            enabled <= data;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            cleared <= '0;
        else
            cleared <= enabled;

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

    // LATCH STAGE
    // Open while clk is high, so the enable register's value passes in the same cycle.
    always_latch
        if (clk)
            latched = enabled;

endmodule
