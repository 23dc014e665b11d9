// ==========================================================================
// hr_search_reset_tb.sv   unknown output bits of hr_search after reset
// ==========================================================================
`timescale 1ns / 1ps

module hr_search_reset_tb;

    localparam real PERIOD = 20.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [2:0]  reg_addr = 3'd0;
    logic [7:0]  reg_wdata = 8'd0;
    logic        reg_write = 1'b0;
    logic        meas_valid = 1'b0;
    logic [23:0] meas_power = 24'd0;

    logic [7:0]  reg_rdata;
    logic        meas_req, hr_en, busy, done;
    logic [1:0]  hr_band;
    logic [4:0]  h1_code, h2_code;

    int unknown = 0;
    int checks = 0;

    hr_search dut (.*);

    always #(PERIOD / 2) clk = !clk;

    function automatic int unknown_bits(input logic [63:0] value);
        int count = 0;
        for (int bit_index = 0; bit_index < 64; bit_index++)
            if (value[bit_index] !== 1'b0 && value[bit_index] !== 1'b1)
                count++;
        return count;
    endfunction

    // every output, then reg_rdata at each address
    task automatic check_outputs(input string stage);
        int found;
        found = unknown_bits({48'd0, meas_req, hr_en, hr_band, h1_code, h2_code, busy, done});
        for (int address = 0; address < 8; address++) begin
            reg_addr = address[2:0];
            #1;
            found += unknown_bits({56'd0, reg_rdata});
        end
        reg_addr = 3'd0;
        if (found != 0)
            $display("%s: %0d unknown output bits", stage, found);
        unknown += found;
        checks++;
    endtask

    initial begin
        // reset taken without a clock edge, since it is asynchronous
        #3;
        rst_n = 1'b0;
        #2;
        check_outputs("reset asserted, no clock edge");

        repeat (4) @(posedge clk);
        #(PERIOD / 4);
        check_outputs("reset held over clock edges");

        rst_n = 1'b1;
        repeat (4) @(posedge clk);
        #(PERIOD / 4);
        check_outputs("reset released");

        $display("reset_checks %0d", checks);
        $display("reset_unknown = %0d", unknown);
        $finish;
    end

endmodule
