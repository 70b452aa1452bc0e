// =============================================================================
// tb_tune_sar_reset.sv : no unknown output of tune_sar after reset
// =============================================================================
`timescale 1ns / 1ps

module tb_tune_sar_reset;

    localparam real PERIOD = 62.5;

    logic       CLK = 1'b0, RESETN = 1'bx, READY = 1'bx, TUNE = 1'bx, DEC = 1'bx;
    logic [4:0] CODE;
    logic       TP, KREF, EN, STEER, AZ, CLR, BUSY, LOAD, DONE;

    tune_sar dut (.*);

    // outputs as one vector, with their names in the same order
    wire [13:0] outputs = {CODE, TP, KREF, EN, STEER, AZ, CLR, BUSY, LOAD, DONE};
    function automatic string name(int index);
        case (index)
            0, 1, 2, 3, 4: return $sformatf("CODE%0d", 4 - index);
            5:  return "TP";
            6:  return "KREF";
            7:  return "EN";
            8:  return "STEER";
            9:  return "AZ";
            10: return "CLR";
            11: return "BUSY";
            12: return "LOAD";
            default: return "DONE";
        endcase
    endfunction

    bit unknown[14];
    int samples = 0;

    // Each output bit counts once, at the first sample where it is X or Z.
    task automatic sample(string when);
        samples++;
        for (int bit_index = 0; bit_index < 14; bit_index++) begin
            logic level = outputs[13 - bit_index];
            if (level !== 1'b0 && level !== 1'b1 && !unknown[bit_index]) begin
                unknown[bit_index] = 1'b1;
                $display("UNKNOWN %s = %b %s", name(bit_index), level, when);
            end
        end
    endtask

    task automatic clock(int count);
        repeat (count) begin
            #(PERIOD / 2) CLK = 1'b1;
            #(PERIOD / 2) CLK = 1'b0;
        end
    endtask

    initial begin
        int total;

        foreach (unknown[i]) unknown[i] = 1'b0;

        // Reset asserted with the clock stopped and every other input unknown:
        // the outputs must clear without an edge.
        #20 RESETN = 1'b0;
        #5  sample("with RESETN low, before any CLK edge");

        clock(4);
        sample("with RESETN low, after four CLK edges");

        // release with the inputs idle, then a long idle stretch
        READY = 1'b0;
        TUNE  = 1'b0;
        DEC   = 1'b0;
        #10 RESETN = 1'b1;
        for (int cycle = 0; cycle < 64; cycle++) begin
            clock(1);
            sample($sformatf("%0d CLK edges after RESETN rose", cycle + 1));
        end

        total = 0;
        foreach (unknown[i]) total += unknown[i];
        $display("samples = %0d", samples);
        $display("unknowns = %0d", total);
        $finish;
    end

endmodule
