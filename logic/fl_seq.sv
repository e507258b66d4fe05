// bit is a SystemVerilog keyword, so that port is declared as the escaped identifier \bit
// and its netlist name stays bit.
module fl_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [1:0] mode,
    input  logic [3:0] margin,
    input  logic [4:0] votes,
    input  logic       static_trim,
    input  logic [5:0] trim_in,
    input  logic       q,
    output logic       en,
    output logic [3:0] row,
    output logic [2:0] col,
    output logic [5:0] trim,
    output logic [6:0] \bit ,
    output logic       value,
    output logic       unstable,
    output logic [5:0] flip,
    output logic       dark,
    output logic       range,
    output logic       valid,
    output logic       done
);

    localparam logic [4:0] LAST_CODE = 5'd31;
    localparam logic [6:0] LAST_BIT = 7'd127;
    localparam logic [5:0] MINUS_ZERO = 6'b100000;
    localparam logic [5:0] MINUS_ONE = 6'b100001;
    localparam logic [5:0] PLUS_ONE = 6'b000001;
    localparam logic [2:0] LAST_PROBE = 3'd5;

    localparam logic [1:0] SWEEP_MODE = 2'd0;
    localparam logic [1:0] MASK_MODE = 2'd2;
    localparam logic [1:0] IDENTIFY_MODE = 2'd3;

    // the read that the captured q belongs to
    typedef enum logic [2:0] {IDLE, ZERO, RAISE, LOWER, PROBE, RECOUNT, MASK, IDENTIFY} phase_t;

    phase_t     phase;
    logic [1:0] pass_mode;
    logic [6:0] address;

    // margin sweep
    logic       reference;
    logic       raised;
    logic [4:0] raise_code;

    logic       changed;
    logic       last_code;
    logic [5:0] lower_result;

    // balance, with codes held as code + 32
    logic [5:0] bracket;
    logic [2:0] probe;
    logic [7:0] ones;
    logic [5:0] low_count;
    logic [6:0] high_excess;

    logic [5:0] step_bit;
    logic [7:0] ones_total;
    logic       in_window;
    logic       under;
    logic       counted;
    logic [5:0] next_bracket;
    logic [5:0] next_low_count;
    logic [6:0] next_high_excess;
    logic [6:0] excess_sum;
    logic [5:0] threshold_word;
    logic       out_of_range;

    // voted reads
    logic [4:0] read_index;
    logic [4:0] highs;
    logic [4:0] highs_total;
    logic       last_read;
    logic       majority;

    // mask
    logic       lower_side;
    logic       upper_high;
    logic [5:0] target_word;
    logic [6:0] upper_sum;
    logic [6:0] lower_sum;
    logic       held;
    logic [5:0] upper_word;
    logic [5:0] lower_word;

    // the next read's code as code + 32
    logic [5:0] code_word;

    function automatic logic [5:0] word_trim(input logic [5:0] word);
        return word[5] ? {1'b0, word[4:0]} : {1'b1, 5'd0 - word[4:0]};
    endfunction

    assign row = address[6:3];
    assign col = address[2:0];

    assign changed = q != reference;
    assign last_code = trim[4:0] == LAST_CODE;

    // a bit that changes on both sides reports the side that its code-0 value points to
    always_comb begin
        if (raised && (!changed || !reference))
            lower_result = {1'b0, raise_code};
        else if (changed)
            lower_result = trim;
        else
            lower_result = MINUS_ZERO;
    end

    // an even votes setting reads one more than it says
    assign highs_total = highs + {4'd0, q};
    assign majority = highs_total > {1'b0, votes[4:1]};
    assign last_read = read_index == {votes[4:1], 1'b0};

    // bracket ends and their counts after this probe
    assign step_bit = 6'd32 >> probe;
    assign ones_total = ones + {7'd0, phase == PROBE ? q : majority};
    assign in_window = ones_total >= 8'd56 && ones_total <= 8'd72;
    assign under = ones_total < 8'd64;
    assign counted = address == LAST_BIT
                     && ((phase == PROBE && !in_window) || (phase == RECOUNT && last_read));
    assign next_bracket = under ? bracket | step_bit : bracket;
    assign next_low_count = under ? ones_total[5:0] : low_count;
    assign next_high_excess = under ? high_excess : {ones_total[7], ones_total[5:0]};

    // the end nearer 64 ones, a tie going to the smaller magnitude
    assign excess_sum = {1'b0, next_low_count} + next_high_excess;
    assign out_of_range = next_bracket == 6'd0 || next_bracket == 6'd63;
    assign threshold_word = next_bracket == 6'd0 ? 6'd1
                            : next_bracket == 6'd63 || excess_sum > 7'd64 || (excess_sum == 7'd64 && next_bracket[5])
                            ? next_bracket : next_bracket + 6'd1;

    // the balance leaves T in bracket; mask codes are held at the ladder's ends
    assign target_word = counted ? threshold_word : bracket;
    assign upper_sum = {1'b0, target_word} + {3'd0, margin};
    assign lower_sum = {1'b0, target_word} - {3'd0, margin};
    assign held = upper_sum[6] || lower_sum[6] || lower_sum == 7'd0;
    assign upper_word = upper_sum[6] ? 6'd63 : upper_sum[5:0];
    assign lower_word = lower_sum[6] || lower_sum == 7'd0 ? 6'd1 : lower_sum[5:0];

    always_comb begin
        if (!counted)
            code_word = lower_side ? upper_word : lower_word;
        else if (probe != LAST_PROBE)
            code_word = next_bracket | step_bit >> 1;
        else if (pass_mode == MASK_MODE)
            code_word = upper_word;
        else
            code_word = threshold_word;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= IDLE;
            pass_mode <= SWEEP_MODE;
            en <= 1'b0;
            address <= '0;
            trim <= '0;
            reference <= 1'b0;
            raised <= 1'b0;
            raise_code <= '0;
            bracket <= '0;
            probe <= '0;
            ones <= '0;
            low_count <= '0;
            high_excess <= '0;
            read_index <= '0;
            highs <= '0;
            lower_side <= 1'b0;
            upper_high <= 1'b0;
            \bit <= '0;
            value <= 1'b0;
            unstable <= 1'b0;
            flip <= '0;
            dark <= 1'b0;
            range <= 1'b0;
            valid <= 1'b0;
            done <= 1'b0;
        end else begin
            valid <= 1'b0;

            case (phase)
                IDLE: begin
                    if (start) begin
                        pass_mode <= mode;
                        en <= 1'b1;
                        done <= 1'b0;
                        unstable <= 1'b0;
                        dark <= 1'b0;
                        range <= 1'b0;
                        bracket <= '0;
                        probe <= '0;
                        lower_side <= 1'b0;
                        if (mode == SWEEP_MODE) begin
                            phase <= ZERO;
                            trim <= '0;
                        end else if (mode == IDENTIFY_MODE && static_trim) begin
                            phase <= IDENTIFY;
                            trim <= trim_in;
                            flip <= trim_in;
                        end else begin
                            phase <= PROBE;
                            trim <= '0;
                        end
                    end
                end

                ZERO: begin
                    reference <= q;
                    trim <= PLUS_ONE;
                    phase <= RAISE;
                end

                RAISE: begin
                    if (changed || last_code) begin
                        raised <= changed;
                        raise_code <= trim[4:0];
                        trim <= MINUS_ONE;
                        phase <= LOWER;
                    end else begin
                        trim <= trim + 6'd1;
                    end
                end

                LOWER: begin
                    if (changed || last_code) begin
                        \bit <= address;
                        value <= reference;
                        unstable <= changed && raised;
                        flip <= lower_result;
                        valid <= 1'b1;
                        address <= address + 7'd1;
                        trim <= '0;
                        if (address == LAST_BIT) begin
                            phase <= IDLE;
                            en <= 1'b0;
                            done <= 1'b1;
                        end else begin
                            phase <= ZERO;
                        end
                    end else begin
                        trim <= trim + 6'd1;
                    end
                end

                PROBE: begin
                    address <= address + 7'd1;
                    if (address != LAST_BIT) begin
                        ones <= ones_total;
                    end else begin
                        ones <= '0;
                        if (in_window)
                            phase <= RECOUNT;
                    end
                end

                RECOUNT: begin
                    if (last_read) begin
                        read_index <= '0;
                        highs <= '0;
                        ones <= ones_total;
                        address <= address + 7'd1;
                    end else begin
                        read_index <= read_index + 5'd1;
                        highs <= highs_total;
                    end
                end

                MASK: begin
                    range <= range || held;
                    if (last_read) begin
                        read_index <= '0;
                        highs <= '0;
                        lower_side <= !lower_side;
                        trim <= word_trim(code_word);
                        if (!lower_side) begin
                            upper_high <= majority;
                        end else begin
                            \bit <= address;
                            value <= !held && upper_high && majority;
                            dark <= held || upper_high != majority;
                            valid <= 1'b1;
                            address <= address + 7'd1;
                            if (address == LAST_BIT) begin
                                phase <= IDLE;
                                en <= 1'b0;
                                done <= 1'b1;
                            end
                        end
                    end else begin
                        read_index <= read_index + 5'd1;
                        highs <= highs_total;
                    end
                end

                IDENTIFY: begin
                    if (last_read) begin
                        read_index <= '0;
                        highs <= '0;
                        \bit <= address;
                        value <= majority;
                        valid <= 1'b1;
                        address <= address + 7'd1;
                        if (address == LAST_BIT) begin
                            phase <= IDLE;
                            en <= 1'b0;
                            done <= 1'b1;
                        end
                    end else begin
                        read_index <= read_index + 5'd1;
                        highs <= highs_total;
                    end
                end
            endcase

            // a probe's count is complete, so the bracket closes in on 64 ones
            if (counted) begin
                ones <= '0;
                bracket <= next_bracket;
                low_count <= next_low_count;
                high_excess <= next_high_excess;
                probe <= probe + 3'd1;
                trim <= word_trim(code_word);
                if (probe != LAST_PROBE) begin
                    phase <= PROBE;
                end else begin
                    bracket <= threshold_word;
                    \bit <= '0;
                    value <= 1'b0;
                    flip <= word_trim(threshold_word);
                    range <= out_of_range;
                    valid <= 1'b1;
                    case (pass_mode)
                        MASK_MODE: phase <= MASK;
                        IDENTIFY_MODE: phase <= IDENTIFY;
                        default: begin
                            phase <= IDLE;
                            en <= 1'b0;
                            done <= 1'b1;
                        end
                    endcase
                end
            end
        end
    end

endmodule
