// =================================================================================================
// tb_reset.sv: power-up reset test of the trim port
// =================================================================================================
`timescale 1ns / 1ps

module tb_reset;

    localparam real HALF = 25.0;

    logic       clk   = 1'b0;
    logic       csb   = 1'b1;
    logic       sdi   = 1'b0;
    logic       rst_n = 1'b1;
    logic       por_n;
    logic       sdo;
    logic [4:0] code;

    int unknowns = 0;

    trim_ctrl dut (.*);

    task automatic cycle();
        #HALF clk = 1'b1;
        #HALF clk = 1'b0;
    endtask

    task automatic count_unknowns(string when);
        for (int i = 0; i < 5; i++) begin
            if ($isunknown(code[i])) begin
                unknowns++;
                $display("%s: code%0d is %b", when, i, code[i]);
            end
        end
        if ($isunknown(sdo)) begin
            unknowns++;
            $display("%s: sdo is %b", when, sdo);
        end
    endtask

    initial begin
        // dvdd rising
        // por_n leaves x for 0 only after time 0, so the flops see its falling edge.
        #1 por_n = 1'b0;
        #200;
        cycle();
        cycle();

        // Detector releases
        #HALF por_n = 1'b1;
        repeat (4) cycle();
        #HALF;
        count_unknowns("after release");
        if (!$isunknown(code) && code !== 5'd0) $fatal(1, "code %b after reset", code);

        // First frame
        csb = 1'b0;
        repeat (8) cycle();
        csb = 1'b1;
        repeat (2) cycle();
        count_unknowns("after a frame");

        $display("unknowns = %0d", unknowns);
        if (unknowns > 0) $fatal(1, "%0d outputs unknown", unknowns);
        $finish;
    end

endmodule
