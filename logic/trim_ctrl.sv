// =================================================================================================
// trim_ctrl.sv: serial trim port for the VRESET code
// =================================================================================================

module trim_ctrl (
    input  logic       clk,
    input  logic       csb,
    input  logic       sdi,
    input  logic       rst_n,
    input  logic       por_n,
    output logic       sdo,
    output logic [4:0] code
);

    localparam logic [2:0] WRITE = 3'b101;
    localparam logic [2:0] READ  = 3'b110;
    localparam int         BITS  = 8;

    logic       gclk;
    logic       enable;
    logic       reset_in_n;
    logic       reset_n;
    logic [1:0] release_sync;
    logic [3:0] count;
    logic [7:0] frame;
    logic       error;
    logic       sdo_bit;
    logic [7:0] status;

    // Clock gate
    // The reset synchroniser sits behind the gate and holds it open until reset is released, so
    // nothing but the gate's own latch sees the free-running clock between frames.
    assign enable = ~csb | (count != 4'd0) | ~reset_n;

    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .GATE (enable),
        .CLK  (clk),
        .GCLK (gclk)
    );

    // Reset release
    assign reset_in_n = rst_n & por_n;

    always_ff @(posedge gclk or negedge reset_in_n) begin
        if (!reset_in_n) release_sync <= 2'b00;
        else             release_sync <= {release_sync[0], 1'b1};
    end

    assign reset_n = release_sync[1];

    // Frame receiver
    always_ff @(posedge gclk or negedge reset_n) begin
        if (!reset_n) begin
            count <= 4'd0;
            frame <= 8'd0;
            code  <= 5'd0;
            error <= 1'b0;
        end else if (!csb) begin
            if (count != BITS + 1) count <= count + 4'd1;
            frame <= {frame[6:0], sdi};
        end else if (count != 4'd0) begin
            count <= 4'd0;
            if (count == BITS && frame[7:5] == WRITE) code  <= frame[4:0];
            else if (count == BITS && frame[7:5] == READ) error <= 1'b0;
            else                                          error <= 1'b1;
        end
    end

    // Status out
    // The next bit is chosen by the count after each rising edge, so the first bit (error) is
    // already on sdo_bit when csb falls and needs no edge of its own.
    assign status = {error, 2'b00, code};

    always_ff @(negedge gclk or negedge reset_n) begin
        if (!reset_n)          sdo_bit <= 1'b0;
        else if (count < BITS) sdo_bit <= status[3'(BITS - 1) - count[2:0]];
        else                   sdo_bit <= 1'b0;
    end

    assign sdo = sdo_bit & ~csb;

endmodule
