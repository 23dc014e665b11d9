// ==========================================================================
// hr_search_core.sv   code search state machine of hr_search
// ==========================================================================
module hr_search_core (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        start,
    input  logic        write_h1,
    input  logic        write_h2,
    input  logic [4:0]  write_code,
    input  logic [7:0]  wait_step,
    input  logic        mode_settling,

    output logic        meas_req,
    input  logic        meas_valid,
    input  logic [23:0] meas_power,

    output logic [4:0]  h1_code,
    output logic [4:0]  h2_code,
    output logic        busy,
    output logic        done,
    output logic        at_limit,
    output logic [6:0]  readings
);

    localparam logic [6:0] READING_LIMIT = 7'd64;
    localparam logic [4:0] CODE_TOP      = 5'd31;

    typedef enum logic [1:0] {IDLE, SETTLE, MOVE, LISTEN} state_t;

    state_t      state;
    logic [4:0]  best_h1, best_h2;
    logic [4:0]  target_h1, target_h2;
    logic [23:0] best_power;

    // moves from the best code, 0 H1 up, 1 H1 down, 2 H2 up, 3 H2 down, and
    // the diagonals 4 to 7 as {1, H1 down, H2 down}; a direction of 1 is down
    logic [7:0]  tried;
    logic [2:0]  move;
    logic        direction_h1, direction_h2;
    logic        turn;
    logic        trial;
    logic        first;
    logic        finishing;
    logic        step_load;
    logic        step_settling;

    // ------------------------------------------------------------------
    // step settling wait
    // ------------------------------------------------------------------
    hr_search_wait #(.WIDTH(8)) step_wait (
        .clk     (clk),
        .rst_n   (rst_n),
        .load    (step_load),
        .length  (wait_step),
        .running (step_settling)
    );

    // ------------------------------------------------------------------
    // next move
    // ------------------------------------------------------------------
    logic [7:0] available;
    logic [2:0] own_first, own_second, other_first, other_second;
    logic [2:0] next_move;
    logic       next_found;
    logic [4:0] next_h1, next_h2;
    logic       h1_moves, h2_moves, h1_down, h2_down;

    assign available[0] = !tried[0] && best_h1 != CODE_TOP;
    assign available[1] = !tried[1] && best_h1 != 5'd0;
    assign available[2] = !tried[2] && best_h2 != CODE_TOP;
    assign available[3] = !tried[3] && best_h2 != 5'd0;
    assign available[4] = !tried[4] && best_h1 != CODE_TOP && best_h2 != CODE_TOP;
    assign available[5] = !tried[5] && best_h1 != CODE_TOP && best_h2 != 5'd0;
    assign available[6] = !tried[6] && best_h1 != 5'd0    && best_h2 != CODE_TOP;
    assign available[7] = !tried[7] && best_h1 != 5'd0    && best_h2 != 5'd0;

    assign own_first    = {1'b0, turn,  turn ? direction_h2 : direction_h1};
    assign own_second   = own_first ^ 3'd1;
    assign other_first  = {1'b0, !turn, turn ? direction_h1 : direction_h2};
    assign other_second = other_first ^ 3'd1;

    assign next_move  = available[own_first]    ? own_first
                      : available[own_second]   ? own_second
                      : available[other_first]  ? other_first
                      : available[other_second] ? other_second
                      : available[4]            ? 3'd4
                      : available[5]            ? 3'd5
                      : available[6]            ? 3'd6
                      :                           3'd7;
    assign next_found = (available != 8'd0);

    // trial code of the next move
    assign h1_moves = next_move[2] || !next_move[1];
    assign h2_moves = next_move[2] || next_move[1];
    assign h1_down  = next_move[2] ? next_move[1] : next_move[0];
    assign h2_down  = next_move[0];
    assign next_h1  = !h1_moves ? best_h1 : h1_down ? best_h1 - 5'd1 : best_h1 + 5'd1;
    assign next_h2  = !h2_moves ? best_h2 : h2_down ? best_h2 - 5'd1 : best_h2 + 5'd1;

    // ------------------------------------------------------------------
    // reading judged
    // ------------------------------------------------------------------
    logic       improved;
    logic [6:0] readings_next;
    logic [7:0] reverse_only;

    assign improved      = first || (meas_power < best_power);
    assign readings_next = readings + 7'd1;

    assign reverse_only = 8'd1 << (move[2] ? (move ^ 3'd3) : (move ^ 3'd1));

    // ------------------------------------------------------------------
    // state machine
    // ------------------------------------------------------------------
    assign busy      = (state != IDLE);
    assign step_load = (start && state == IDLE)
                    || (state == MOVE && (h1_code != target_h1 || h2_code != target_h2));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            h1_code      <= '0;
            h2_code      <= '0;
            best_h1      <= '0;
            best_h2      <= '0;
            target_h1    <= '0;
            target_h2    <= '0;
            best_power   <= '0;
            tried        <= '0;
            move         <= '0;
            direction_h1 <= 1'b0;
            direction_h2 <= 1'b0;
            turn         <= 1'b0;
            trial        <= 1'b0;
            first        <= 1'b0;
            finishing    <= 1'b0;
            meas_req     <= 1'b0;
            done         <= 1'b0;
            at_limit     <= 1'b0;
            readings     <= '0;
        end else begin
            meas_req <= 1'b0;

            case (state)
                IDLE: begin
                    if (write_h1)
                        h1_code <= write_code;
                    if (write_h2)
                        h2_code <= write_code;
                    if (start) begin
                        best_h1      <= h1_code;
                        best_h2      <= h2_code;
                        target_h1    <= h1_code;
                        target_h2    <= h2_code;
                        tried        <= '0;
                        direction_h1 <= 1'b0;
                        direction_h2 <= 1'b0;
                        turn         <= 1'b0;
                        trial        <= 1'b1;
                        first        <= 1'b1;
                        finishing    <= 1'b0;
                        done         <= 1'b0;
                        at_limit     <= 1'b0;
                        readings     <= '0;
                        state        <= SETTLE;
                    end
                end

                SETTLE: begin
                    if (!step_settling && !mode_settling)
                        state <= MOVE;
                end

                // one LSB of one array at a time, H1 first, each step settled
                MOVE: begin
                    if (h1_code != target_h1) begin
                        h1_code <= (target_h1 > h1_code) ? h1_code + 5'd1 : h1_code - 5'd1;
                        state   <= SETTLE;
                    end else if (h2_code != target_h2) begin
                        h2_code <= (target_h2 > h2_code) ? h2_code + 5'd1 : h2_code - 5'd1;
                        state   <= SETTLE;
                    end else if (trial) begin
                        meas_req <= 1'b1;
                        state    <= LISTEN;
                    end else if (finishing || !next_found) begin
                        done  <= 1'b1;
                        state <= IDLE;
                    end else begin
                        move      <= next_move;
                        target_h1 <= next_h1;
                        target_h2 <= next_h2;
                        trial     <= 1'b1;
                        if (!next_move[2]) begin
                            turn <= !next_move[1];
                            if (next_move[1])
                                direction_h2 <= next_move[0];
                            else
                                direction_h1 <= next_move[0];
                        end
                    end
                end

                LISTEN: begin
                    if (meas_valid) begin
                        readings <= readings_next;
                        trial    <= 1'b0;
                        first    <= 1'b0;
                        if (improved) begin
                            best_power <= meas_power;
                            best_h1    <= h1_code;
                            best_h2    <= h2_code;
                            if (!first) begin
                                // the way back was read before and is known to be worse
                                tried <= reverse_only;
                                if (move[2]) begin
                                    direction_h1 <= move[1];
                                    direction_h2 <= move[0];
                                end
                            end
                        end else begin
                            tried[move] <= 1'b1;
                            target_h1   <= best_h1;
                            target_h2   <= best_h2;
                            if (!move[2]) begin
                                if (move[1])
                                    direction_h2 <= !direction_h2;
                                else
                                    direction_h1 <= !direction_h1;
                            end
                        end
                        if (readings_next == READING_LIMIT) begin
                            finishing <= 1'b1;
                            at_limit  <= 1'b1;
                        end
                        state <= MOVE;
                    end
                end
            endcase
        end
    end

endmodule
