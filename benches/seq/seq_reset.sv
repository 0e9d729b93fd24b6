`timescale 1ns / 1ps

// Unknown outputs of pt_seq after reset, with known inputs and with X where the design must not care

module seq_reset;

    localparam real PERIOD = 10.0;

    logic        CLK  = 1'b0;
    logic        RSTN = 1'bx;
    logic        REQ  = 1'b1;
    logic [3:0]  A    = 4'hb;
    logic [1:0]  STEP = 2'd2;
    logic [15:0] SA   = 16'hc3a5;
    integer      seed = 11;

    always #(PERIOD / 2) CLK = !CLK;

    // Two copies from power-up. known sees the inputs as driven. blind sees X on REQ, A, STEP
    // and SA while RSTN is low, and X on A, STEP and SA while idle after a reset with REQ low.
    logic        blind_all  = 1'b1;
    logic        blind_data = 1'b0;
    wire         blind_req  = blind_all ? 1'bx : REQ;
    wire  [3:0]  blind_a    = blind_all || blind_data ? 4'bx : A;
    wire  [1:0]  blind_step = blind_all || blind_data ? 2'bx : STEP;
    wire  [15:0] blind_sa   = blind_all || blind_data ? 16'bx : SA;

    wire  [3:0]  ADDR     [0:1];
    wire  [1:0]  STEP_OUT [0:1];
    wire         POL      [0:1];
    wire         ROW_EN   [0:1];
    wire         PREB     [0:1];
    wire         SAE      [0:1];
    wire  [15:0] Q        [0:1];
    wire  [15:0] M        [0:1];
    wire         DONE     [0:1];

    pt_seq known (
        .CLK(CLK), .RSTN(RSTN), .REQ(REQ), .A(A), .STEP(STEP), .SA(SA),
        .ADDR(ADDR[0]), .STEP_OUT(STEP_OUT[0]), .POL(POL[0]), .ROW_EN(ROW_EN[0]), .PREB(PREB[0]),
        .SAE(SAE[0]), .Q(Q[0]), .M(M[0]), .DONE(DONE[0])
    );

    pt_seq blind (
        .CLK(CLK), .RSTN(RSTN), .REQ(blind_req), .A(blind_a), .STEP(blind_step), .SA(blind_sa),
        .ADDR(ADDR[1]), .STEP_OUT(STEP_OUT[1]), .POL(POL[1]), .ROW_EN(ROW_EN[1]), .PREB(PREB[1]),
        .SAE(SAE[1]), .Q(Q[1]), .M(M[1]), .DONE(DONE[1])
    );

    // Columns stand-in: a new known word on each rising SAE
    always @(posedge SAE[0])
        SA <= #1 $random(seed);

    // Output bits that are not 0 or 1
    // Each bit is tested on its own, because $isunknown of a wide vector is unreliable in Icarus.
    integer samples         = 0;
    integer unknown_outputs = 0;

    task automatic inspect(input string where, input string name, input logic [15:0] value, input integer width);
        for (int bit_index = 0; bit_index < width; bit_index++)
            if (value[bit_index] !== 1'b0 && value[bit_index] !== 1'b1) begin
                unknown_outputs++;
                $display("UNKNOWN %0.1f ns, %s: %s[%0d] = %b", $realtime, where, name, bit_index, value[bit_index]);
            end
    endtask

    task automatic sample(input string label);
        for (int copy = 0; copy < 2; copy++) begin
            string where;
            if (copy == 0)
                where = {label, " (known inputs)"};
            else
                where = {label, " (unknown inputs)"};
            samples++;
            inspect(where, "ADDR", {12'd0, ADDR[copy]}, 4);
            inspect(where, "STEP_OUT", {14'd0, STEP_OUT[copy]}, 2);
            inspect(where, "POL", {15'd0, POL[copy]}, 1);
            inspect(where, "ROW_EN", {15'd0, ROW_EN[copy]}, 1);
            inspect(where, "PREB", {15'd0, PREB[copy]}, 1);
            inspect(where, "SAE", {15'd0, SAE[copy]}, 1);
            inspect(where, "Q", Q[copy], 16);
            inspect(where, "M", M[copy], 16);
            inspect(where, "DONE", {15'd0, DONE[copy]}, 1);
        end
    endtask

    // Reset 2.5 ns after a falling edge: sampled 2 ns later, before the next rising edge, and
    // then in two cycles with the clock running. Released on a falling edge into idle.
    task automatic reset_and_sample(input string label);
        #2.5 RSTN = 1'b0;
        blind_all = 1'b1;
        REQ = 1'b1;
        A = $random(seed);
        STEP = $random(seed);
        #2 sample({label, ", before the next clock edge"});
        repeat (2) begin
            @(posedge CLK);
            #4 sample({label, ", clock running"});
        end
        @(negedge CLK);
        RSTN = 1'b1;
        blind_all = 1'b0;
        blind_data = 1'b1;
        REQ = 1'b0;
        repeat (2) begin
            @(posedge CLK);
            #4 sample({label, ", released, idle"});
            @(negedge CLK);
        end
        blind_data = 1'b0;
    endtask

    initial begin : run
        // Power-up with every register unknown
        #1 RSTN = 1'b0;
        #2 sample("power-up, before the first clock edge");
        repeat (3) begin
            @(posedge CLK);
            #4 sample("power-up, clock running");
        end
        @(negedge CLK);
        RSTN = 1'b1;
        blind_all = 1'b0;
        blind_data = 1'b1;
        REQ = 1'b0;
        repeat (2) begin
            @(posedge CLK);
            #4 sample("released after power-up, idle");
            @(negedge CLK);
        end
        blind_data = 1'b0;

        // Reset in each cycle of a read, the read started at a falling edge
        for (int phase = 1; phase <= 8; phase++) begin
            A = $random(seed);
            STEP = $random(seed);
            REQ = 1'b1;
            repeat (phase) @(negedge CLK);
            REQ = 1'b0;
            reset_and_sample($sformatf("reset in cycle %0d of a read", phase));
        end

        // Reset while idle with DONE high
        REQ = 1'b1;
        @(negedge CLK);
        REQ = 1'b0;
        repeat (9) @(negedge CLK);
        reset_and_sample("reset while idle after a read");

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("END seq_reset");
        $finish(0);
    end

endmodule
