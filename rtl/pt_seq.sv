// Sequencer of the two reads per address. A request sampled while idle captures A and STEP,
// then the control registers walk POL, ROW_EN, PREB and SAE through a read with POL high and
// one with POL low, seven edges in all. Q keeps the first decision and M marks the bits on
// which both reads agree.
//
// The five control registers are the state, and only they run on every edge, to save read
// energy. The address and step registers sit behind a kit clock gate, and Q and M are latches
// that open once a word, away from the sense cycles.

module pt_seq (
    input  logic        CLK,
    input  logic        RSTN,
    input  logic        REQ,
    input  logic [3:0]  A,
    input  logic [1:0]  STEP,
    input  logic [15:0] SA,
    output logic [3:0]  ADDR,
    output logic [1:0]  STEP_OUT,
    output logic        POL,
    output logic        ROW_EN,
    output logic        PREB,
    output logic        SAE,
    output logic [15:0] Q,
    output logic [15:0] M,
    output logic        DONE
);

    logic        row_enable;
    logic        polarity;
    logic        precharge;
    logic        sense_enable;
    logic        idle;
    logic        accepted;
    logic        capture_enable;
    logic        capture_clock;
    logic        code_enable;
    logic        mask_enable;
    logic [3:0]  address;
    logic [1:0]  step;
    logic [15:0] agree;

    // Control registers on the free clock
    // Idle is ROW_EN and POL both low. POL rises on the edge that accepts a request, a cycle
    // before the row, which tells the accepted cycle from idle and gives the taps a cycle more.
    // The sense cycle of the minus read returns to idle without looking at REQ, so DONE stays
    // high for a full cycle and the address never moves on the edge where ROW_EN falls.
    // Every register resets low, because a set flip-flop draws more and is slower at ss. PREB
    // is the inverse of precharge.
    assign idle     = !row_enable && !polarity;
    assign accepted = !row_enable && polarity;

    always_ff @(posedge CLK or negedge RSTN) begin
        if (!RSTN) begin
            row_enable   <= 1'b0;
            polarity     <= 1'b0;
            precharge    <= 1'b0;
            sense_enable <= 1'b0;
            DONE         <= 1'b0;
        end else begin
            polarity     <= idle ? REQ : polarity && !sense_enable;
            row_enable   <= accepted || (row_enable && !(sense_enable && !polarity));
            precharge    <= accepted || (sense_enable && polarity);
            sense_enable <= row_enable && !precharge && !sense_enable;
            if (idle && REQ)
                DONE <= 1'b0;
            else if (sense_enable && !polarity)
                DONE <= 1'b1;
        end
    end

    // Address and step
    assign capture_enable = idle && REQ;

    sky130_fd_sc_hd__dlclkp_1 capture_gate (.CLK(CLK), .GATE(capture_enable), .GCLK(capture_clock));  // six loads

    always_ff @(posedge capture_clock or negedge RSTN) begin
        if (!RSTN) begin
            address <= '0;
            step    <= '0;
        end else begin
            address <= A;
            step    <= STEP;
        end
    end

    // Code and mask
    // Reset latches instead of flip-flops, each open once a word: Q for the minus read's
    // precharge cycle and M while DONE is high, when the columns hold their decisions and no
    // amplifier fires. Latches that opened in the sense cycles drew their current from VDDV
    // just as the amplifiers decided, and turned some decisions at a high common mode.
    // Precharge is high only in the two cycles after E1 and E4, and POL tells them apart.
    (* keep *) sky130_fd_sc_hd__and2b_1 code_gate (.A_N(polarity), .B(precharge), .X(code_enable));  // sixteen loads
    (* keep *) sky130_fd_sc_hd__buf_1   mask_gate (.A(DONE), .X(mask_enable));  // sixteen loads, DONE kept light
    assign agree = Q ~^ SA;

    for (genvar i = 0; i < 16; i++) begin : data_latches
        sky130_fd_sc_hd__dlrtp_1 code (.D(SA[i]),    .GATE(code_enable), .RESET_B(RSTN), .Q(Q[i]));
        sky130_fd_sc_hd__dlrtp_1 mask (.D(agree[i]), .GATE(mask_enable), .RESET_B(RSTN), .Q(M[i]));
    end

    // Drivers of the analog nets
    // Each is the smallest kit cell that keeps its edge at ss, since every read switches them.
    // PREB carries sixteen columns' precharge and footer gates and the core's wiring (about
    // 120 fF). SAE drives only the input of the core's sense clock driver (pt_clock), which
    // sets the columns' edge. ADDR and STEP_OUT move only when a request is accepted, a cycle
    // ahead of ROW_EN, behind the capture clock's tree. STEP_OUT's buf_2 carries the bias taps.
    (* keep *) sky130_fd_sc_hd__clkinv_4 preb_driver   (.A(precharge),    .Y(PREB));
    (* keep *) sky130_fd_sc_hd__buf_2    sae_driver    (.A(sense_enable), .X(SAE));
    (* keep *) sky130_fd_sc_hd__buf_2    row_en_driver (.A(row_enable),   .X(ROW_EN));
    (* keep *) sky130_fd_sc_hd__buf_2    pol_driver    (.A(polarity),     .X(POL));

    for (genvar i = 0; i < 4; i++) begin : address_drivers
        (* keep *) sky130_fd_sc_hd__buf_1 driver (.A(address[i]), .X(ADDR[i]));
    end

    for (genvar i = 0; i < 2; i++) begin : step_drivers
        (* keep *) sky130_fd_sc_hd__buf_2 driver (.A(step[i]), .X(STEP_OUT[i]));
    end

endmodule
