`timescale 1ns / 1ps

module seqreset_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    logic       start = 1'bx;
    logic [1:0] mode = 2'bx;
    logic [3:0] margin = 4'bx;
    logic [4:0] votes = 5'bx;
    logic       static_trim = 1'bx;
    logic [5:0] trim_in = 6'bx;
    logic       q = 1'bx;
    logic       en;
    logic [3:0] row;
    logic [2:0] col;
    logic [5:0] trim;
    logic [6:0] result_bit;
    logic       value;
    logic       unstable;
    logic [5:0] flip;
    logic       dark;
    logic       range;
    logic       valid;
    logic       done;

    fl_seq dut (
        .clk(clk), .rst_n(rst_n), .start(start), .mode(mode), .margin(margin), .votes(votes),
        .static_trim(static_trim), .trim_in(trim_in), .q(q), .en(en), .row(row), .col(col), .trim(trim),
        .\bit (result_bit), .value(value), .unstable(unstable), .flip(flip), .dark(dark), .range(range),
        .valid(valid), .done(done)
    );

    always #50 clk = ~clk;

    // a path whose bits flip at row - 8 codes, for the passes that need a known q
    logic   path_on = 1'b0;
    integer code;

    always @(negedge clk) begin
        if (path_on) begin
            code = trim[5] ? -integer'(trim[4:0]) : integer'(trim[4:0]);
            #5 q = code > integer'(row) - 8;
        end
    end

    task automatic unknown_inputs;
        start = 1'bx;
        mode = 2'bx;
        margin = 4'bx;
        votes = 5'bx;
        static_trim = 1'bx;
        trim_in = 6'bx;
        q = 1'bx;
    endtask

    // a pass with known inputs, then reset from inside it, after its T strobe where it has one
    task automatic reset_within(input logic [1:0] pass, input logic after_strobe, input integer cycles,
                                input string name);
        @(negedge clk) begin
            mode = pass;
            margin = 4'd15;
            votes = 5'd1;
            static_trim = 1'b0;
            trim_in = 6'd0;
            start = 1'b1;
            path_on = 1'b1;
        end
        @(negedge clk) start = 1'b0;
        if (after_strobe)
            do @(negedge clk); while (valid !== 1'b1);
        repeat (cycles) @(negedge clk);
        show(name);
        @(posedge clk);
        #30 begin
            path_on = 1'b0;
            unknown_inputs();
            rst_n = 1'b0;
        end
        #1 show({name, "_reset"});
        @(negedge clk) begin
            rst_n = 1'b1;
            start = 1'b0;
        end
    endtask

    task automatic show(input string name);
        $display("check %s", name);
        $display("output en %b", en);
        $display("output row %b", row);
        $display("output col %b", col);
        $display("output trim %b", trim);
        $display("output bit %b", result_bit);
        $display("output value %b", value);
        $display("output unstable %b", unstable);
        $display("output flip %b", flip);
        $display("output dark %b", dark);
        $display("output range %b", range);
        $display("output valid %b", valid);
        $display("output done %b", done);
    endtask

    initial begin
        // power up with every input unknown
        #10 rst_n = 1'b0;
        #10 show("reset");
        repeat (2) @(posedge clk);
        #10 show("reset_clocked");

        // start must be driven once reset is released, and q stays unknown while idle
        @(negedge clk) begin
            rst_n = 1'b1;
            start = 1'b0;
        end
        repeat (3) @(posedge clk);
        #10 show("released");

        // known reads for a while, then reset between edges with unknown inputs
        @(negedge clk) begin
            start = 1'b1;
            q = 1'b0;
        end
        @(negedge clk) start = 1'b0;
        repeat (40) @(negedge clk) q = ~q;
        show("sweep");
        @(posedge clk);
        #30 begin
            unknown_inputs();
            rst_n = 1'b0;
        end
        #1 show("sweep_reset");
        repeat (2) @(posedge clk);
        #10 show("sweep_reset_clocked");

        @(negedge clk) begin
            rst_n = 1'b1;
            start = 1'b0;
        end
        repeat (3) @(posedge clk);
        #10 show("sweep_released");

        reset_within(2'd1, 1'b0, 300, "balance");
        reset_within(2'd2, 1'b1, 100, "mask");
        reset_within(2'd3, 1'b1, 100, "identify");
        $display("end");
        $finish(0);
    end

endmodule
