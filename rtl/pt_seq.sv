// Sequencer of the two reads per address. A request sampled while idle captures A and STEP,
// then the control registers walk ROW_EN, PREB, SAE and POL through a read with POL high and
// one with POL low, seven edges in all. Q keeps the first decision and M marks the bits on
// which both reads agree. The data registers sit behind kit clock gates and toggle only on
// the edge that loads them.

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

    // Each state is named for the cycle after its edge
    typedef enum logic [2:0] {
        IDLE,
        ACCEPTED,
        PRECHARGE_PLUS,
        DEVELOP_PLUS,
        SENSE_PLUS,
        PRECHARGE_MINUS,
        DEVELOP_MINUS,
        SENSE_MINUS
    } state_t;

    state_t state;
    logic   row_enable;
    logic   polarity;
    logic   precharge_b;
    logic   sense_enable;
    logic   capture_enable;
    logic   code_enable;
    logic   mask_enable;
    logic   capture_clock;
    logic   code_clock;
    logic   mask_clock;
    logic [3:0] address;
    logic [1:0] step;

    // Control registers on the free clock
    // SENSE_MINUS returns to IDLE without looking at REQ, so DONE stays high for a full cycle
    // and the address never moves on the edge where ROW_EN falls.
    always_ff @(posedge CLK or negedge RSTN) begin
        if (!RSTN) begin
            state        <= IDLE;
            row_enable   <= 1'b0;
            polarity     <= 1'b0;
            precharge_b  <= 1'b1;
            sense_enable <= 1'b0;
            DONE         <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (REQ) begin
                        state <= ACCEPTED;
                        DONE  <= 1'b0;
                    end
                end
                ACCEPTED: begin
                    state       <= PRECHARGE_PLUS;
                    row_enable  <= 1'b1;
                    polarity    <= 1'b1;
                    precharge_b <= 1'b0;
                end
                PRECHARGE_PLUS: begin
                    state       <= DEVELOP_PLUS;
                    precharge_b <= 1'b1;
                end
                DEVELOP_PLUS: begin
                    state        <= SENSE_PLUS;
                    sense_enable <= 1'b1;
                end
                SENSE_PLUS: begin
                    state        <= PRECHARGE_MINUS;
                    sense_enable <= 1'b0;
                    polarity     <= 1'b0;
                    precharge_b  <= 1'b0;
                end
                PRECHARGE_MINUS: begin
                    state       <= DEVELOP_MINUS;
                    precharge_b <= 1'b1;
                end
                DEVELOP_MINUS: begin
                    state        <= SENSE_MINUS;
                    sense_enable <= 1'b1;
                end
                SENSE_MINUS: begin
                    state        <= IDLE;
                    sense_enable <= 1'b0;
                    row_enable   <= 1'b0;
                    DONE         <= 1'b1;
                end
            endcase
        end
    end

    // Clock gates
    assign capture_enable = (state == IDLE) && REQ;
    assign code_enable    = (state == SENSE_PLUS);
    assign mask_enable    = (state == SENSE_MINUS);

    sky130_fd_sc_hd__dlclkp_1 capture_gate (.CLK(CLK), .GATE(capture_enable), .GCLK(capture_clock));  // six loads
    sky130_fd_sc_hd__dlclkp_2 code_gate    (.CLK(CLK), .GATE(code_enable),    .GCLK(code_clock));     // sixteen loads
    sky130_fd_sc_hd__dlclkp_2 mask_gate    (.CLK(CLK), .GATE(mask_enable),    .GCLK(mask_clock));     // sixteen loads

    // Data registers
    always_ff @(posedge capture_clock or negedge RSTN) begin
        if (!RSTN) begin
            address <= '0;
            step    <= '0;
        end else begin
            address <= A;
            step    <= STEP;
        end
    end

    always_ff @(posedge code_clock or negedge RSTN) begin
        if (!RSTN) Q <= '0;
        else       Q <= SA;
    end

    always_ff @(posedge mask_clock or negedge RSTN) begin
        if (!RSTN) M <= '0;
        else       M <= Q ~^ SA;
    end

    // Drivers of the analog nets
    // PREB and SAE fan out to all sixteen columns (about 100 fF), the rest to about 20 fF.
    (* keep *) sky130_fd_sc_hd__buf_8 preb_driver   (.A(precharge_b),  .X(PREB));
    (* keep *) sky130_fd_sc_hd__buf_8 sae_driver    (.A(sense_enable), .X(SAE));
    (* keep *) sky130_fd_sc_hd__buf_4 row_en_driver (.A(row_enable),   .X(ROW_EN));
    (* keep *) sky130_fd_sc_hd__buf_4 pol_driver    (.A(polarity),     .X(POL));

    for (genvar i = 0; i < 4; i++) begin : address_drivers
        (* keep *) sky130_fd_sc_hd__buf_4 driver (.A(address[i]), .X(ADDR[i]));
    end

    for (genvar i = 0; i < 2; i++) begin : step_drivers
        (* keep *) sky130_fd_sc_hd__buf_4 driver (.A(step[i]), .X(STEP_OUT[i]));
    end

endmodule
