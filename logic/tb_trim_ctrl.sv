// =================================================================================================
// tb_trim_ctrl.sv: self-checking testbench of the trim port
// =================================================================================================
`timescale 1ns / 1ps

module tb_trim_ctrl;

    localparam real HALF    = 25.0;
    localparam real VTARGET = 2.70;
    localparam real STEP    = 0.0025;
    localparam real SETTLE  = 0.001;

    logic       clk   = 1'b0;
    logic       csb   = 1'b1;
    logic       sdi   = 1'b0;
    logic       rst_n = 1'b1;
    logic       por_n = 1'b1;
    logic       sdo;
    logic [4:0] code;

    int failures = 0;
    int checks   = 0;
    int gated_edges;

    trim_ctrl dut (.*);

    always @(posedge dut.gclk) gated_edges++;

    // VRESET model
    function automatic real vreset(real v0, logic [4:0] c);
        return v0 * (1.0 + STEP * $signed(c));
    endfunction

    // Checks
    task automatic check(string what, logic [7:0] got, logic [7:0] expected);
        checks++;
        if ($isunknown(got) || got !== expected) begin
            failures++;
            $display("FAIL %s: got %b, expected %b", what, got, expected);
        end
    endtask

    // Host
    // One clock cycle; the host launches csb and sdi on the falling edge and samples sdo before
    // the rising one.
    task automatic cycle(output logic sampled);
        #HALF;
        sampled = sdo;
        clk = 1'b1;
        #HALF;
        clk = 1'b0;
    endtask

    // A frame of length bits, MSB first, with the two trailing edges; returns what sdo shifted
    task automatic transfer(input logic [31:0] bits, input int length, output logic [31:0] got);
        logic bit_out;

        got = '0;
        csb = 1'b0;
        for (int i = length - 1; i >= 0; i--) begin
            sdi = bits[i];
            cycle(bit_out);
            got = {got[30:0], bit_out};
        end
        csb = 1'b1;
        sdi = 1'b0;
        repeat (2) cycle(bit_out);
        checks++;
        if (sdo !== 1'b0) begin
            failures++;
            $display("FAIL sdo %b with csb high", sdo);
        end
    endtask

    task automatic write(logic [4:0] value);
        logic [31:0] got;
        transfer({3'b101, value}, 8, got);
    endtask

    task automatic read(output logic [7:0] status);
        logic [31:0] got;
        transfer({3'b110, 5'b00000}, 8, got);
        status = got[7:0];
    endtask

    task automatic expect_read(string what, logic [7:0] expected);
        logic [7:0] status;
        read(status);
        check(what, status, expected);
    endtask

    task automatic expect_code(string what, logic [4:0] expected);
        check(what, {3'b000, code}, {3'b000, expected});
    endtask

    // Reset in mid-frame
    // reset_line 0 pulls rst_n, 1 pulls por_n.
    task automatic reset_in_frame(string what, int reset_line);
        logic bit_out;

        csb = 1'b0;
        for (int i = 7; i >= 4; i--) begin
            sdi = i[0];
            cycle(bit_out);
        end
        #5;
        if (reset_line == 0) rst_n = 1'b0;
        else                 por_n = 1'b0;

        // Unit-delay cells need a few ns before the outputs show the reset.
        #10;
        expect_code({what, ": code on assertion"}, 5'd0);
        check({what, ": sdo on assertion"}, {7'd0, sdo}, 8'd0);
        repeat (3) cycle(bit_out);
        csb = 1'b1;
        #HALF;
        rst_n = 1'b1;
        por_n = 1'b1;
        repeat (3) cycle(bit_out);
        expect_code({what, ": code after release"}, 5'd0);
        expect_read({what, ": status after release"}, 8'h00);
    endtask

    // Production trim
    // Successive approximation on the offset-binary code, then the nearer of the two neighbours.
    task automatic trim(real v0);
        logic [4:0] trial;
        logic [4:0] best;
        real        low_error;
        real        high_error;
        real        error;

        trial = 5'b00000;
        for (int b = 4; b >= 0; b--) begin
            trial[b] = 1'b1;
            write(trial ^ 5'b10000);
            if (vreset(v0, code) > VTARGET) trial[b] = 1'b0;
        end
        best       = trial ^ 5'b10000;
        low_error  = VTARGET - vreset(v0, best);
        high_error = vreset(v0, best + 5'd1) - VTARGET;
        if (trial != 5'b11111 && high_error < low_error) best = best + 5'd1;
        write(best);

        expect_read($sformatf("trim %.4f V: read-back", v0), {3'b000, best});
        error = vreset(v0, code) - VTARGET;
        checks++;
        if ($isunknown(code) || error > VTARGET * STEP / 2 + SETTLE || -error > VTARGET * STEP / 2 + SETTLE) begin
            failures++;
            $display("FAIL trim %.4f V: code %0d gives %.4f V", v0, $signed(code), vreset(v0, code));
        end else begin
            $display("trim %.4f V: code %0d, VRESET %.4f V", v0, $signed(code), vreset(v0, code));
        end
    endtask

    logic [31:0] got;

    initial begin
        // Power-on reset
        #10 rst_n = 1'b0;
        #40 rst_n = 1'b1;
        repeat (3) cycle(got[0]);
        expect_code("code after reset", 5'd0);
        expect_read("status after reset", 8'h00);

        // Writes and reads
        write(5'b10110);
        expect_code("write 10110", 5'b10110);
        expect_read("read 10110", 8'b000_10110);
        write(5'b00011);
        expect_code("write 00011", 5'b00011);
        transfer({3'b110, 5'b11111}, 8, got);
        check("read shifts the status", got[7:0], 8'b000_00011);
        expect_code("read leaves the code", 5'b00011);
        write(5'b01111);
        expect_code("write +15", 5'b01111);
        write(5'b10000);
        expect_code("write -16", 5'b10000);
        write(5'b11001);
        expect_code("write 11001", 5'b11001);

        // Wrong lengths
        transfer(32'b101_0011, 7, got);
        expect_code("7-bit frame", 5'b11001);
        expect_read("7-bit frame sets error", 8'b100_11001);
        expect_read("read clears error", 8'b000_11001);

        transfer(32'b101_00110_1, 9, got);
        expect_code("9-bit frame", 5'b11001);
        expect_read("9-bit frame sets error", 8'b100_11001);

        transfer({3'b101, 5'b00110, 3'b101, 5'b00110, 3'b101, 5'b00110}, 24, got);
        expect_code("24-bit frame", 5'b11001);
        write(5'b00101);
        expect_code("write after 24-bit frame", 5'b00101);
        expect_read("error is sticky", 8'b100_00101);
        expect_read("error cleared", 8'b000_00101);

        // Bad commands
        transfer({3'b111, 5'b01010}, 8, got);
        expect_code("command 111", 5'b00101);
        transfer({3'b001, 5'b01010}, 8, got);
        expect_code("command 001", 5'b00101);
        transfer({3'b011, 5'b01010}, 8, got);
        check("status during a bad command", got[7:0], 8'b100_00101);
        expect_read("bad command sets error", 8'b100_00101);

        // Reset in mid-frame
        write(5'b01101);
        transfer({3'b111, 5'b0}, 8, got);
        reset_in_frame("rst_n in frame", 0);
        write(5'b10011);
        expect_code("write after rst_n", 5'b10011);
        transfer({3'b111, 5'b0}, 8, got);
        reset_in_frame("por_n in frame", 1);
        write(5'b01110);
        expect_code("write after por_n", 5'b01110);

        // Free-running clock
        fork
            begin : free_clock
                forever #HALF clk = ~clk;
            end
            begin
                @(negedge clk);
                gated_edges = 0;
                repeat (40) @(negedge clk);
                check("gated edges between frames", 8'(gated_edges), 8'd0);
                csb = 1'b0;
                for (int i = 7; i >= 0; i--) begin
                    sdi = (8'b101_01010 >> i) & 1;
                    @(negedge clk);
                end
                csb = 1'b1;
                repeat (2) @(negedge clk);
                check("gated edges of a frame", 8'(gated_edges), 8'd9);
                repeat (20) @(negedge clk);
                check("gated edges after a frame", 8'(gated_edges), 8'd9);
                expect_code("write on a free-running clock", 5'b01010);
                disable free_clock;
            end
        join
        clk = 1'b0;

        // Production trim
        trim(2.7000);
        trim(2.7615);
        trim(2.6385);
        trim(2.7213);
        trim(2.6671);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        if (failures > 0) $fatal(1, "%0d of %0d checks failed", failures, checks);
        $finish;
    end

endmodule
