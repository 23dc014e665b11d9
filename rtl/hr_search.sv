// ==========================================================================
// hr_search.sv   rejection trim search, registers and top level
// ==========================================================================
module hr_search (
    input  logic        clk,
    input  logic        rst_n,

    input  logic [2:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    input  logic        reg_write,
    output logic [7:0]  reg_rdata,

    output logic        meas_req,
    input  logic        meas_valid,
    input  logic [23:0] meas_power,

    output logic        hr_en,
    output logic [1:0]  hr_band,
    output logic [4:0]  h1_code,
    output logic [4:0]  h2_code,
    output logic        busy,
    output logic        done
);

    localparam logic [2:0] ADDR_CTRL      = 3'd0;
    localparam logic [2:0] ADDR_H1        = 3'd1;
    localparam logic [2:0] ADDR_H2        = 3'd2;
    localparam logic [2:0] ADDR_WAIT_STEP = 3'd3;
    localparam logic [2:0] ADDR_WAIT_MODE = 3'd4;
    localparam logic [2:0] ADDR_STATUS    = 3'd5;
    localparam logic [2:0] ADDR_READINGS  = 3'd6;

    // CTRL fields
    localparam int CTRL_EN    = 0;
    localparam int CTRL_BAND  = 1;
    localparam int CTRL_START = 3;

    // 1.0 us after a code step and 20.48 us after a mode change
    localparam logic [7:0] WAIT_STEP_RESET = 8'd50;
    localparam logic [7:0] WAIT_MODE_RESET = 8'd64;

    logic [7:0] wait_step;
    logic [7:0] wait_mode;
    logic       at_limit;
    logic [6:0] readings;
    logic       mode_settling;

    // ------------------------------------------------------------------
    // register writes
    // ------------------------------------------------------------------
    logic write_ctrl, start, mode_change;

    assign write_ctrl  = reg_write && !busy && reg_addr == ADDR_CTRL;
    assign start       = write_ctrl && reg_wdata[CTRL_START];
    assign mode_change = write_ctrl && (reg_wdata[CTRL_EN] != hr_en
                                        || reg_wdata[CTRL_BAND +: 2] != hr_band);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            hr_en     <= 1'b0;
            hr_band   <= 2'd0;
            wait_step <= WAIT_STEP_RESET;
            wait_mode <= WAIT_MODE_RESET;
        end else begin
            if (write_ctrl) begin
                hr_en   <= reg_wdata[CTRL_EN];
                hr_band <= reg_wdata[CTRL_BAND +: 2];
            end
            if (reg_write && reg_addr == ADDR_WAIT_STEP)
                wait_step <= reg_wdata;
            if (reg_write && reg_addr == ADDR_WAIT_MODE)
                wait_mode <= reg_wdata;
        end
    end

    // ------------------------------------------------------------------
    // mode settling wait, in units of 16 clocks
    // ------------------------------------------------------------------
    hr_search_wait #(.WIDTH(12)) mode_wait (
        .clk     (clk),
        .rst_n   (rst_n),
        .load    (mode_change),
        .length  ({wait_mode, 4'd0}),
        .running (mode_settling)
    );

    // ------------------------------------------------------------------
    // search
    // ------------------------------------------------------------------
    hr_search_core core (
        .clk           (clk),
        .rst_n         (rst_n),
        .start         (start),
        .write_h1      (reg_write && !busy && reg_addr == ADDR_H1),
        .write_h2      (reg_write && !busy && reg_addr == ADDR_H2),
        .write_code    (reg_wdata[4:0]),
        .wait_step     (wait_step),
        .mode_settling (mode_settling),
        .meas_req      (meas_req),
        .meas_valid    (meas_valid),
        .meas_power    (meas_power),
        .h1_code       (h1_code),
        .h2_code       (h2_code),
        .busy          (busy),
        .done          (done),
        .at_limit      (at_limit),
        .readings      (readings)
    );

    // ------------------------------------------------------------------
    // register reads, combinational from reg_addr
    // ------------------------------------------------------------------
    always_comb begin
        case (reg_addr)
            ADDR_CTRL:      reg_rdata = {5'd0, hr_band, hr_en};
            ADDR_H1:        reg_rdata = {3'd0, h1_code};
            ADDR_H2:        reg_rdata = {3'd0, h2_code};
            ADDR_WAIT_STEP: reg_rdata = wait_step;
            ADDR_WAIT_MODE: reg_rdata = wait_mode;
            ADDR_STATUS:    reg_rdata = {5'd0, at_limit, done, busy};
            ADDR_READINGS:  reg_rdata = {1'b0, readings};
            default:        reg_rdata = 8'd0;
        endcase
    end

endmodule
