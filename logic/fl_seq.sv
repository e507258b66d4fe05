// bit is a SystemVerilog keyword, so that port is declared as the escaped identifier \bit
// and its netlist name stays bit.
module fl_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       q,
    output logic       en,
    output logic [3:0] row,
    output logic [2:0] col,
    output logic [5:0] trim,
    output logic [6:0] \bit ,
    output logic       value,
    output logic       unstable,
    output logic [5:0] flip,
    output logic       valid,
    output logic       done
);

    localparam logic [4:0] LAST_CODE = 5'd31;
    localparam logic [6:0] LAST_BIT = 7'd127;
    localparam logic [5:0] MINUS_ZERO = 6'b100000;
    localparam logic [5:0] MINUS_ONE = 6'b100001;
    localparam logic [5:0] PLUS_ONE = 6'b000001;

    // the read that the captured q belongs to
    typedef enum logic [1:0] {IDLE, ZERO, RAISE, LOWER} phase_t;

    phase_t     phase;
    logic [6:0] address;
    logic       reference;
    logic       raised;
    logic [4:0] raise_code;

    logic       changed;
    logic       last_code;
    logic [5:0] lower_result;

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

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= IDLE;
            en <= 1'b0;
            address <= '0;
            trim <= '0;
            reference <= 1'b0;
            raised <= 1'b0;
            raise_code <= '0;
            \bit <= '0;
            value <= 1'b0;
            unstable <= 1'b0;
            flip <= '0;
            valid <= 1'b0;
            done <= 1'b0;
        end else begin
            valid <= 1'b0;

            case (phase)
                IDLE: begin
                    if (start) begin
                        phase <= ZERO;
                        en <= 1'b1;
                        done <= 1'b0;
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
            endcase
        end
    end

endmodule
