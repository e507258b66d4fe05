`timescale 1ns / 1ps

module seqbench_tb;

    localparam integer HALF_PERIOD = 50;
    localparam integer DECIDE_DELAY = 5;
    localparam integer SWEEP_LIMIT = 128 * 63 + 16;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       start = 1'b0;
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

    logic [63:0] flips [0:127];
    logic [63:0] inverted [0:127];
    real         step;
    logic [63:0] step_bits;
    string       flips_file;
    string       inverts_file;
    integer      reset_at = 0;
    integer      poke = 0;
    integer      sweeps = 1;

    always #HALF_PERIOD clk = ~clk;

    // the path holds the pins set after the rising edge for the whole period
    logic [13:0] held;

    always @(posedge clk) begin
        #1 held = {en, row, col, trim};
    end

    // decision after the falling edge, held until the next one resolves
    integer magnitude;
    integer code;
    logic   decision;

    always @(negedge clk) begin
        if ({en, row, col, trim} !== held)
            $display("error pins changed within the period at %0t", $time);
        if (en === 1'b1) begin
            magnitude = trim[4:0];
            code = trim[5] ? -magnitude : magnitude;
            decision = (code * step > $bitstoreal(flips[{row, col}])) ^ inverted[{row, col}][code + 31];
            $display("read %0d %0d %b", {row, col}, code, decision);
            #DECIDE_DELAY q = decision;
        end else begin
            #DECIDE_DELAY q = 1'bx;
        end
    end

    // done is reported from the same block as the results to keep their order
    logic done_seen = 1'b0;

    always @(negedge clk) begin
        if (valid === 1'b1)
            $display("result %0d %b %b %b", result_bit, value, unstable, flip);
        else if (valid !== 1'b0)
            $display("error valid is %b", valid);
        if (done === 1'b1 && !done_seen) begin
            $display("done");
            done_seen = 1'b1;
        end
    end

    task automatic check_idle;
        if ({en, row, col, trim, result_bit, value, unstable, flip, valid, done} !== '0)
            $display("error outputs not idle in reset: en %b row %b col %b trim %b bit %b value %b unstable %b flip %b valid %b done %b",
                     en, row, col, trim, result_bit, value, unstable, flip, valid, done);
    endtask

    task automatic pulse_start;
        @(negedge clk) start = 1'b1;
        @(posedge clk) #1 done_seen = 1'b0;
        @(negedge clk) start = 1'b0;
    endtask

    task automatic wait_done;
        integer cycles;
        cycles = 0;
        while (!done_seen) begin
            @(posedge clk);
            cycles = cycles + 1;
            if (cycles > SWEEP_LIMIT) begin
                $display("error no done within %0d cycles", SWEEP_LIMIT);
                $display("end");
                $finish(0);
            end
        end
    endtask

    initial begin
        if (!$value$plusargs("flips=%s", flips_file) || !$value$plusargs("inverts=%s", inverts_file)
                || !$value$plusargs("step=%h", step_bits)) begin
            $display("error missing plusargs");
            $finish(0);
        end
        void'($value$plusargs("reset_at=%d", reset_at));
        void'($value$plusargs("poke=%d", poke));
        void'($value$plusargs("sweeps=%d", sweeps));
        step = $bitstoreal(step_bits);
        $readmemh(flips_file, flips);
        $readmemh(inverts_file, inverted);
        for (integer index = 0; index < 128; index = index + 1)
            if ($isunknown(flips[index]) || $isunknown(inverted[index]))
                $display("error no data for bit %0d", index);

        // power up in reset, released away from the rising edge
        rst_n = 1'bx;
        #10 rst_n = 1'b0;
        #10 check_idle();
        @(negedge clk) rst_n = 1'b1;

        // reset in the middle of a sweep, then a whole sweep
        if (reset_at > 0) begin
            pulse_start();
            repeat (reset_at) @(posedge clk);
            #30 rst_n = 1'b0;
            $display("reset");
            #1 check_idle();
            held = {en, row, col, trim};
            @(negedge clk) rst_n = 1'b1;
        end

        // a start within the sweep must be ignored
        for (integer sweep = 0; sweep < sweeps; sweep = sweep + 1) begin
            pulse_start();
            if (poke > 0 && sweep == 0) begin
                repeat (poke) @(posedge clk);
                pulse_start();
            end
            wait_done();
        end

        repeat (4) @(posedge clk);
        if (done !== 1'b1)
            $display("error done fell without a start");
        $display("end");
        $finish(0);
    end

endmodule
