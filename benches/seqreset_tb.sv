`timescale 1ns / 1ps

module seqreset_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    logic       start = 1'bx;
    logic       q = 1'bx;
    logic       en;
    logic [3:0] row;
    logic [2:0] col;
    logic [5:0] trim;
    logic [6:0] result_bit;
    logic       value;
    logic       unstable;
    logic [5:0] flip;
    logic       valid;
    logic       done;

    fl_seq dut (
        .clk(clk), .rst_n(rst_n), .start(start), .q(q), .en(en), .row(row), .col(col), .trim(trim),
        .\bit (result_bit), .value(value), .unstable(unstable), .flip(flip), .valid(valid), .done(done)
    );

    always #50 clk = ~clk;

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
            start = 1'bx;
            q = 1'bx;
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
        $display("end");
        $finish(0);
    end

endmodule
