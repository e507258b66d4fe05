`timescale 1ns / 1ps

module seqbench_tb;

    localparam integer HALF_PERIOD = 50;
    localparam integer DECIDE_DELAY = 5;
    localparam integer PASS_LIMIT = 40000;
    localparam integer NOISE_LIMIT = 65536;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       start = 1'b0;
    logic [1:0] mode = 2'd0;
    logic [3:0] margin = 4'd0;
    logic [4:0] votes = 5'd0;
    logic       static_trim = 1'b0;
    logic [5:0] trim_in = 6'd0;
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

    logic [63:0] flips [0:127];
    logic [63:0] inverted [0:127];
    logic [63:0] noise [0:NOISE_LIMIT - 1];
    real         step;
    logic [63:0] step_bits;
    string       flips_file;
    string       inverts_file;
    string       noise_file;
    string       program_file;
    integer      noise_size;
    integer      reads = 0;

    always #HALF_PERIOD clk = ~clk;

    // the path holds the pins set after the rising edge for the whole period
    logic [13:0] held;

    always @(posedge clk) begin
        #1 held = {en, row, col, trim};
    end

    // decision after the falling edge, with the read's own noise, held until the next one resolves
    integer magnitude;
    integer code;
    logic   decision;

    always @(negedge clk) begin
        if ({en, row, col, trim} !== held)
            $display("error pins changed within the period at %0t", $time);
        if (en === 1'b1) begin
            magnitude = trim[4:0];
            code = trim[5] ? -magnitude : magnitude;
            decision = (code * step + $bitstoreal(noise[reads % noise_size]) > $bitstoreal(flips[{row, col}]))
                       ^ inverted[{row, col}][code + 31];
            reads = reads + 1;
            $display("read %0d %0d %b", {row, col}, code, decision);
            #DECIDE_DELAY q = decision;
        end else begin
            #DECIDE_DELAY q = 1'bx;
        end
    end

    // done is reported from the same block as the results to keep their order
    logic   done_seen = 1'b0;
    integer cycles = 0;

    always @(negedge clk) begin
        if (valid === 1'b1)
            $display("result %0d %b %b %b %b %b", result_bit, value, unstable, flip, dark, range);
        else if (valid !== 1'b0)
            $display("error valid is %b", valid);
        if (done === 1'b1 && !done_seen) begin
            $display("cycles %0d", cycles);
            $display("done");
            done_seen = 1'b1;
        end
    end

    always @(posedge clk) begin
        if (!done_seen)
            cycles = cycles + 1;
    end

    task automatic check_idle;
        if ({en, row, col, trim, result_bit, value, unstable, flip, dark, range, valid, done} !== '0)
            $display("error outputs not idle in reset: en %b row %b col %b trim %b bit %b value %b unstable %b flip %b dark %b range %b valid %b done %b",
                     en, row, col, trim, result_bit, value, unstable, flip, dark, range, valid, done);
    endtask

    // the start edge is the pass's first cycle
    task automatic pulse_start;
        @(negedge clk) start = 1'b1;
        @(posedge clk) #1 begin
            done_seen = 1'b0;
            cycles = 1;
        end
        @(negedge clk) start = 1'b0;
    endtask

    task automatic poke_start;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
    endtask

    task automatic wait_done;
        integer count;
        count = 0;
        while (!done_seen) begin
            @(posedge clk);
            count = count + 1;
            if (count > PASS_LIMIT) begin
                $display("error no done within %0d cycles", PASS_LIMIT);
                $display("end");
                $finish(0);
            end
        end
    endtask

    integer plan;
    integer pass_mode;
    integer pass_margin;
    integer pass_votes;
    integer pass_static;
    integer pass_trim;
    integer reset_at;
    integer poke;
    logic   last_reset = 1'b0;

    initial begin
        if (!$value$plusargs("flips=%s", flips_file) || !$value$plusargs("inverts=%s", inverts_file)
                || !$value$plusargs("noise=%s", noise_file) || !$value$plusargs("noise_size=%d", noise_size)
                || !$value$plusargs("program=%s", program_file) || !$value$plusargs("step=%h", step_bits)) begin
            $display("error missing plusargs");
            $finish(0);
        end
        if (noise_size < 1 || noise_size > NOISE_LIMIT) begin
            $display("error noise size %0d", noise_size);
            $finish(0);
        end
        step = $bitstoreal(step_bits);
        $readmemh(flips_file, flips);
        $readmemh(inverts_file, inverted);
        $readmemh(noise_file, noise, 0, noise_size - 1);
        for (integer index = 0; index < 128; index = index + 1)
            if ($isunknown(flips[index]) || $isunknown(inverted[index]))
                $display("error no data for bit %0d", index);
        for (integer index = 0; index < noise_size; index = index + 1)
            if ($isunknown(noise[index]))
                $display("error no noise at read %0d", index);
        plan = $fopen(program_file, "r");
        if (plan == 0) begin
            $display("error no program");
            $finish(0);
        end

        // power up in reset, released away from the rising edge
        rst_n = 1'bx;
        #10 rst_n = 1'b0;
        #10 check_idle();
        @(negedge clk) rst_n = 1'b1;

        // one pass a line, with the sampled pins changed once the pass has started
        while ($fscanf(plan, "%d %d %d %d %d %d %d\n", pass_mode, pass_margin, pass_votes, pass_static,
                       pass_trim, reset_at, poke) == 7) begin
            @(negedge clk) begin
                mode = pass_mode;
                margin = pass_margin;
                votes = pass_votes;
                static_trim = pass_static;
                trim_in = pass_trim;
            end
            pulse_start();
            mode = ~mode;
            static_trim = ~static_trim;
            trim_in = ~trim_in;

            // a start within the pass must be ignored
            if (poke > 0) begin
                repeat (poke) @(posedge clk);
                poke_start();
            end

            if (reset_at > 0) begin
                repeat (reset_at) @(posedge clk);
                #30 rst_n = 1'b0;
                $display("reset");
                #1 check_idle();
                held = {en, row, col, trim};
                @(negedge clk) rst_n = 1'b1;
                done_seen = 1'b1;
                last_reset = 1'b1;
            end else begin
                wait_done();
                last_reset = 1'b0;
            end
        end
        $fclose(plan);

        repeat (4) @(posedge clk);
        if (done !== !last_reset)
            $display("error done is %b after the last pass", done);
        $display("end");
        $finish(0);
    end

endmodule
