// ==========================================================================
// hr_search_wait.sv   settling wait counter
// ==========================================================================
module hr_search_wait #(
    parameter int WIDTH = 12
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             load,
    input  logic [WIDTH-1:0] length,
    output logic             running
);

    logic [WIDTH-1:0] count;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            count <= '0;
        else if (load)
            count <= length;
        else if (count != '0)
            count <= count - 1'b1;
    end

    assign running = (count != '0);

endmodule
