`timescale 1ns / 1ps

// pt_seq around a behavioural array and columns, checked cycle by cycle against the edge table

module seq_bench;

    localparam real    PERIOD     = 10.0;
    localparam integer MAX_CYCLES = 4000;
    localparam integer STEP_MV    = 19;  // dVR of step k is k * 19 mV

    logic        CLK  = 1'b0;
    logic        RSTN = 1'bx;
    logic        REQ  = 1'b0;
    logic [3:0]  A    = 4'd0;
    logic [1:0]  STEP = 2'd0;
    wire  [15:0] SA;
    wire  [3:0]  ADDR;
    wire  [1:0]  STEP_OUT;
    wire         POL;
    wire         ROW_EN;
    wire         PREB;
    wire         SAE;
    wire  [15:0] Q;
    wire  [15:0] M;
    wire         DONE;

    pt_seq dut (
        .CLK(CLK), .RSTN(RSTN), .REQ(REQ), .A(A), .STEP(STEP), .SA(SA),
        .ADDR(ADDR), .STEP_OUT(STEP_OUT), .POL(POL), .ROW_EN(ROW_EN), .PREB(PREB), .SAE(SAE),
        .Q(Q), .M(M), .DONE(DONE)
    );

    always #(PERIOD / 2) CLK = !CLK;

    integer checks   = 0;
    integer failures = 0;
    integer cycles   = 0;
    integer seed     = 7;

    task automatic fail(input string message);
        failures++;
        $display("FAIL %0.1f ns, cycle %0d: %s", $realtime, cycles, message);
    endtask

    // Array and columns
    // Each column decides only on a rising SAE, from the row, step and polarity it is given, and
    // then holds. Outside the cycles where a latch must be open the bench inverts SA, so a latch
    // that is open when it must be closed takes or passes a wrong value.
    logic signed [15:0] threshold [0:255];
    logic        [15:0] decision = 'x;
    logic               disturb  = 1'b0;

    assign SA = disturb ? ~decision : decision;

    function automatic logic [15:0] decide(input logic [3:0] row, input logic [1:0] step, input logic plus);
        integer split;
        split = STEP_MV * (step + 1);
        for (int column = 0; column < 16; column++)
            decide[column] = plus ? threshold[16 * row + column] > -split
                                  : threshold[16 * row + column] > split;
    endfunction

    always @(posedge SAE) begin : sense
        logic [15:0] next;
        if (SAE === 1'b1 && ROW_EN === 1'b1 && PREB === 1'b1 && (^{ADDR, STEP_OUT, POL}) !== 1'bx)
            next = decide(ADDR, STEP_OUT, POL);
        else
            next = 'x;
        decision <= #1 next;
    end

    // Reference sequencer
    // Phase p is the cycle that follows edge E(p - 1), and 0 is idle. Phase 8 ends at E8, which
    // accepts a request just as an idle cycle does.
    integer      phase        = 0;
    logic        done_ref     = 1'b0;
    logic [3:0]  address_ref  = 4'd0;
    logic [1:0]  step_ref     = 2'd0;
    logic [15:0] code_ref     = 16'd0;
    logic [15:0] mask_ref     = 16'd0;
    logic [15:0] plus_ref;
    logic [15:0] minus_ref;

    always @(posedge CLK or negedge RSTN) begin
        if (RSTN !== 1'b1) begin
            phase       = 0;
            done_ref    = 1'b0;
            address_ref = 4'd0;
            step_ref    = 2'd0;
            code_ref    = 16'd0;
            mask_ref    = 16'd0;
        end else if (phase == 0 || phase == 8) begin
            if (REQ === 1'b1) begin
                phase       = 1;
                done_ref    = 1'b0;
                address_ref = A;
                step_ref    = STEP;
                plus_ref    = decide(A, STEP, 1'b1);
                minus_ref   = decide(A, STEP, 1'b0);
            end else begin
                phase = 0;
            end
        end else begin
            phase = phase + 1;
            if (phase == 5)
                code_ref = plus_ref;
            if (phase == 8) begin
                done_ref = 1'b1;
                mask_ref = code_ref ~^ minus_ref;
            end
        end
    end

    // POL, ROW_EN, PREB and SAE in each phase
    function automatic logic [3:0] controls(input integer phase);
        case (phase)
            1:       controls = 4'b1010;
            2:       controls = 4'b1100;
            3:       controls = 4'b1110;
            4:       controls = 4'b1111;
            5:       controls = 4'b0100;
            6:       controls = 4'b0110;
            7:       controls = 4'b0111;
            default: controls = 4'b0010;
        endcase
    endfunction

    // Code latches open in phase 5 only, mask latches while DONE is high
    function automatic logic latch_open();
        latch_open = phase == 5 || ((phase == 0 || phase == 8) && done_ref);
    endfunction

    // Output checks
    task automatic expect_bit(input string name, input string when, input logic actual, input logic expected);
        checks++;
        if (actual !== expected)
            fail($sformatf("%s %s = %b, expected %b (phase %0d)", when, name, actual, expected, phase));
    endtask

    task automatic expect_word(input string name, input string when, input logic [15:0] actual, input logic [15:0] expected);
        checks++;
        if (actual !== expected)
            fail($sformatf("%s %s = %h, expected %h (phase %0d, read of address %0d step %0d)",
                           when, name, actual, expected, phase, address_ref, step_ref + 1));
    endtask

    task automatic check_outputs(input string when);
        logic [3:0] wanted;
        wanted = controls(phase);
        expect_bit("POL", when, POL, wanted[3]);
        expect_bit("ROW_EN", when, ROW_EN, wanted[2]);
        expect_bit("PREB", when, PREB, wanted[1]);
        expect_bit("SAE", when, SAE, wanted[0]);
        expect_bit("DONE", when, DONE, done_ref);
        expect_word("ADDR", when, {12'd0, ADDR}, {12'd0, address_ref});
        expect_word("STEP_OUT", when, {14'd0, STEP_OUT}, {14'd0, step_ref});
        expect_word("Q", when, Q, code_ref);
        expect_word("M", when, M, mask_ref);
    endtask

    // Each cycle: SA inverted from 2 to 6 ns where every latch must be closed, outputs checked
    // at 4.5 ns with SA inverted and at 9 ns with SA restored. Inputs move at 5 ns.
    always @(posedge CLK) begin
        cycles++;
        if (cycles > MAX_CYCLES) begin
            $display("TIMEOUT after %0d cycles", MAX_CYCLES);
            $finish(0);
        end
        #2 disturb = !latch_open();
        #2.5 check_outputs("mid-cycle");
        #1.5 disturb = 1'b0;
        #3 check_outputs("end of cycle");
    end

    // Control outputs move only just after a rising clock edge, or on reset
    realtime edge_time = 0.0;
    always @(posedge CLK) edge_time = $realtime;

    always @(POL or ROW_EN or PREB or SAE or DONE or ADDR or STEP_OUT)
        if (RSTN === 1'b1 && cycles > 0) begin
            checks++;
            if ($realtime - edge_time > 3.0)
                fail($sformatf("a control output moved %0.1f ns after the clock edge", $realtime - edge_time));
        end

    // DONE high for at least one full cycle
    realtime done_rise = -1.0;
    always @(posedge DONE) done_rise = $realtime;

    always @(negedge DONE)
        if (RSTN === 1'b1 && done_rise >= 0.0) begin
            checks++;
            if ($realtime - done_rise < PERIOD - 0.01)
                fail($sformatf("DONE high for only %0.1f ns", $realtime - done_rise));
        end

    // Stimulus
    // Every task starts and ends at a falling clock edge, where the inputs move.
    task automatic idle(input integer count);
        REQ = 1'b0;
        repeat (count) begin
            A = $random(seed);
            STEP = $random(seed);
            @(negedge CLK);
        end
    endtask

    // Asynchronous reset 2.5 ns after a falling edge, held for two cycles with REQ high
    task automatic reset_pulse();
        #2.5 RSTN = 1'b0;
        REQ = 1'b1;
        A = $random(seed);
        STEP = $random(seed);
        repeat (2) @(negedge CLK);
        RSTN = 1'b1;
    endtask

    // One read, from a falling edge whose rising edge accepts it. request[p] is REQ from the
    // falling edge of phase p on; unknown puts X on REQ, A and STEP instead while the read runs.
    // A read with a reset phase is cut there by a reset.
    task automatic read(input logic [3:0] address, input logic [1:0] step, input logic [7:1] request,
                        input logic unknown, input integer reset_phase);
        integer p;
        A = address;
        STEP = step;
        REQ = 1'b1;
        // a while loop, since Icarus 12 has no break
        p = 1;
        while (p <= 8) begin
            @(negedge CLK);
            if (p == reset_phase) begin
                reset_pulse();
                p = 9;
            end else begin
                if (p < 8) begin
                    A = unknown ? 4'bx : $random(seed);
                    STEP = unknown ? 2'bx : $random(seed);
                    REQ = unknown ? 1'bx : request[p];
                end
                p = p + 1;
            end
        end
    endtask

    integer word;

    initial begin : run
        string cells;
        if (!$value$plusargs("cells=%s", cells))
            fail("no cell pattern given (+cells=FILE)");
        $readmemh(cells, threshold);
        for (int index = 0; index < 256; index++)
            if ((^threshold[index]) === 1'bx)
                fail($sformatf("cell %0d of the pattern is not set", index));

        // Power-up reset
        #1 RSTN = 1'b0;
        repeat (2) @(negedge CLK);
        RSTN = 1'b1;
        idle(2);

        // Every address at every step, back to back with REQ held high
        for (int step = 0; step < 4; step++)
            for (int address = 0; address < 16; address++)
                read(address, step, 7'b1111111, 1'b0, 0);
        idle(3);

        // Every address again with REQ, A and STEP unknown while each read runs
        for (int address = 15; address >= 0; address--)
            read(address, (address + 2) % 4, 7'b0000000, 1'b1, 0);
        idle(2);

        // REQ dropped in each phase, then pulses that a running read must ignore
        for (int p = 1; p <= 7; p++) begin
            read($random(seed), $random(seed), (7'b1 << (p - 1)) - 7'b1, 1'b0, 0);
            idle(1);
        end
        read(4'd5, 2'd1, 7'b0101010, 1'b0, 0);
        idle(1);
        read(4'd10, 2'd2, 7'b1010101, 1'b0, 0);
        read(4'd12, 2'd3, 7'b0011100, 1'b0, 0);
        idle(2);

        // Reset in every cycle of a read, each followed by a read
        for (int p = 1; p <= 8; p++) begin
            read($random(seed), $random(seed), 7'b1111111, 1'b0, p);
            read($random(seed), $random(seed), 7'b0000000, 1'b0, 0);
            idle(1);
        end

        // Reset while idle with DONE high, then back to back again
        idle(2);
        reset_pulse();
        read(4'd3, 2'd0, 7'b1111111, 1'b0, 0);
        read(4'd9, 2'd3, 7'b0000000, 1'b0, 0);
        idle(2);

        // Random traffic
        for (int count = 0; count < 64; count++) begin
            word = $random(seed);
            read(word[3:0], word[5:4], word[12:6], word[13] & word[14], word[15] & word[16] & word[17] ? word[20:18] + 1 : 0);
            if (word[21])
                idle(word[23:22] + 1);
        end
        idle(3);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("END seq_bench");
        $finish(0);
    end

endmodule
