// PUF column reinforcement sequencer

// Icarus runs this module inside ngspice's d_cosim, which needs a timescale.
`timescale 1ns / 1ps

module hcipuf_sequencer #(
    parameter int PRESCALE = 30
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        power_good,
    input  logic        start,
    input  logic        eval,
    input  logic [3:0]  stress_code,
    input  logic [15:0] out,
    output logic        saen,
    output logic        capture,
    output logic        isolate,
    output logic        stress,
    output logic        rail_on,
    output logic [15:0] response,
    output logic        valid,
    output logic        busy
);

    localparam int COUNT_BITS = PRESCALE + 4;

    typedef enum logic [3:0] {
        HOLD,
        IDLE,
        EVALUATE,
        FIRE,
        CAPTURE,
        ISOLATE,
        SELECT,
        STRESS,
        DRAIN,
        DISCHARGE,
        RELEASE
    } state_t;

    state_t                  state, next_state;
    logic [COUNT_BITS-1:0]   count;
    logic [3:0]              code;
    logic [1:0]              release_sync;
    logic                    start_q, eval_q;
    logic                    last;
    logic                    running;
    logic                    saen_next, capture_next, isolate_next;
    logic                    stress_next, rail_on_next, busy_next;
    logic                    reset_n;

    // Hold the sequencer in reset while VDD is below the column's sense
    // A VDD loss leaves every flop in an unknown state even with rst_n high,
    // so power_good from the column's VDD sense resets it like rst_n does.
    assign reset_n = rst_n & power_good;

    // Synchronise the release of reset
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) release_sync <= 2'b00;
        else        release_sync <= {release_sync[0], 1'b1};
    end

    assign running = release_sync[1];

    // Find the last cycle of each step
    assign last = (state == STRESS) ? (count == {code, {PRESCALE{1'b1}}}) :
                  (state == EVALUATE || state == FIRE || state == DRAIN || state == DISCHARGE) ?
                  count[0] : 1'b1;

    // Step through the sequence
    always_comb begin
        next_state = state;
        case (state)
            HOLD: next_state = IDLE;
            IDLE: begin
                if (start && !start_q)     next_state = FIRE;
                else if (eval && !eval_q)  next_state = EVALUATE;
            end
            EVALUATE:  if (last) next_state = IDLE;
            FIRE:      if (last) next_state = CAPTURE;
            CAPTURE:   next_state = ISOLATE;
            ISOLATE:   next_state = SELECT;
            SELECT:    next_state = STRESS;
            STRESS:    if (last) next_state = DRAIN;
            DRAIN:     if (last) next_state = DISCHARGE;
            DISCHARGE: if (last) next_state = RELEASE;
            RELEASE:   next_state = IDLE;
            default:   next_state = HOLD;
        endcase
    end

    // Decode the controls of a step
    // Bits are saen, capture, isolate, stress, rail_on, busy.
    function automatic logic [5:0] controls(state_t step);
        case (step)
            HOLD:      controls = 6'b001000;
            EVALUATE:  controls = 6'b100000;
            FIRE:      controls = 6'b100001;
            CAPTURE:   controls = 6'b110001;
            ISOLATE:   controls = 6'b101001;
            SELECT:    controls = 6'b101101;
            STRESS:    controls = 6'b101111;
            DRAIN:     controls = 6'b101101;
            DISCHARGE: controls = 6'b101001;
            RELEASE:   controls = 6'b100001;
            default:   controls = 6'b000000;
        endcase
    endfunction

    assign {saen_next, capture_next, isolate_next, stress_next, rail_on_next, busy_next} =
        controls(next_state);

    // Register the state and the column controls
    // Every control is a flop decoded from the next state, so none can glitch.
    // rail_on also waits for stress to be high already, so the rail never
    // reaches an element before a side has been selected.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state   <= HOLD;
            count   <= '0;
            code    <= '0;
            start_q <= 1'b1;
            eval_q  <= 1'b1;
            saen    <= 1'b0;
            capture <= 1'b0;
            isolate <= 1'b1;
            stress  <= 1'b0;
            rail_on <= 1'b0;
            busy    <= 1'b0;
        end else if (running) begin
            state   <= next_state;
            count   <= (next_state == state && state != IDLE) ? count + 1'b1 : '0;
            start_q <= start;
            eval_q  <= eval;
            if (state == IDLE && next_state == FIRE) code <= stress_code;
            saen    <= saen_next;
            capture <= capture_next;
            isolate <= isolate_next;
            stress  <= stress_next;
            rail_on <= rail_on_next && stress;
            busy    <= busy_next;
        end
    end

    // Load the response at the end of an evaluation
    // A reinforcement clears the response, so no bit leaves before the next
    // evaluation.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            response <= '0;
            valid    <= 1'b0;
        end else if (running) begin
            if (state == IDLE && next_state == FIRE) begin
                response <= '0;
                valid    <= 1'b0;
            end else if (state == IDLE && next_state == EVALUATE) begin
                valid    <= 1'b0;
            end else if (state == EVALUATE && last) begin
                response <= out;
                valid    <= 1'b1;
            end
        end
    end

endmodule
