// Funistim frame receiver and sequencer

module funistim_ctrl #(
    parameter int INTERPHASE_CYCLES = 160,
    parameter int TIMEOUT_CYCLES    = 19990,
    parameter int DAC_RESET_CYCLES  = 6
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       vddl_ok,
    input  logic       sclk,
    input  logic       cs_n,
    input  logic       mosi,
    output logic [9:0] code,
    output logic       dac_rst,
    output logic       en,
    output logic       dir,
    output logic       armed,
    output logic       short
);

    // Hold the whole receiver in reset while VDDL is not valid, because the
    // flip-flops wake from a dropout in arbitrary states.
    logic reset_n;
    assign reset_n = rst_n & vddl_ok;

    // Synchronise the SPI pins
    logic [2:0] sclk_sync;
    logic [1:0] cs_n_sync;
    logic [1:0] mosi_sync;
    logic       cs_n_last;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            sclk_sync <= '0;
            cs_n_sync <= '1;
            mosi_sync <= '0;
            cs_n_last <= 1'b1;
        end else begin
            sclk_sync <= {sclk_sync[1:0], sclk};
            cs_n_sync <= {cs_n_sync[0], cs_n};
            mosi_sync <= {mosi_sync[0], mosi};
            cs_n_last <= cs_n_sync[1];
        end
    end

    logic sclk_rise, frame_end;
    assign sclk_rise = sclk_sync[1] & ~sclk_sync[2];
    assign frame_end = cs_n_sync[1] & ~cs_n_last;

    // Shift the frame in, counting edges up to 17
    logic [15:0] shift;
    logic [4:0]  edges;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            shift <= '0;
            edges <= '0;
        end else if (cs_n_sync[1]) begin
            edges <= '0;
        end else if (sclk_rise) begin
            shift <= {shift[14:0], mosi_sync[1]};
            if (edges != 5'd17) edges <= edges + 5'd1;
        end
    end

    logic load;
    assign load = frame_end && (edges == 5'd16);

    // Sequencer
    typedef enum logic [1:0] {IDLE, INTERPHASE, RESET, RUN} state_t;
    state_t state;

    // A phase runs while active, but EN closes the bridge only for a nonzero
    // code. At code 0 the bridge dumps the mirror current, because the V-I
    // converter's offset would otherwise reach the electrode.
    logic        active;
    logic        frame_en, frame_dir;
    logic [9:0]  frame_code;
    logic        pend_dir;
    logic [9:0]  pend_code;
    logic        last_dir;
    logic        closed_once;
    logic [7:0]  guard;
    logic [3:0]  reset_count;
    logic [14:0] phase_time;

    assign frame_en   = shift[15];
    assign frame_dir  = shift[14];
    assign frame_code = shift[9:0];

    // The electrode holds charge for a while after the bridge opens, so the
    // opposite pair may close only once the guard interval has run out.
    logic guard_done;
    assign guard_done = (guard == 8'd0);

    logic opposite;
    assign opposite = closed_once && (frame_dir != last_dir);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state       <= IDLE;
            active      <= 1'b0;
            en          <= 1'b0;
            dir         <= 1'b0;
            dac_rst     <= 1'b1;
            code        <= '0;
            pend_dir    <= 1'b0;
            pend_code   <= '0;
            last_dir    <= 1'b0;
            closed_once <= 1'b0;
            guard       <= 8'(INTERPHASE_CYCLES);
            reset_count <= '0;
            phase_time  <= '0;
            armed       <= 1'b0;
            short       <= 1'b0;
        end else begin
            // The electrode may still hold the charge of a phase that the reset
            // cut short, so the bridge is armed only once the guard has run.
            if (guard_done) armed <= 1'b1;

            if (!guard_done) guard <= guard - 8'd1;
            if (active) phase_time <= phase_time + 15'd1;

            // Short the electrode while idle once the guard has run. SHORT falls
            // one cycle after a phase starts, so the bridge has taken the new DIR
            // before it lets go of the low switch on the other side, and never
            // rises on the cycle that loads a phase.
            short <= armed && guard_done && !active && state == IDLE && (short || !load);

            if (load && !frame_en) begin
                // Stop the phase and let the electrode discharge
                state   <= IDLE;
                dac_rst <= 1'b1;
                code    <= '0;
                if (active) guard <= 8'(INTERPHASE_CYCLES);
                active  <= 1'b0;
                en      <= 1'b0;
            end else if (load) begin
                pend_dir  <= frame_dir;
                pend_code <= frame_code;
                dac_rst   <= 1'b1;
                code      <= '0;
                if (active && frame_dir != dir) begin
                    active <= 1'b0;
                    en    <= 1'b0;
                    guard <= 8'(INTERPHASE_CYCLES);
                    state <= INTERPHASE;
                end else if (!armed || (!active && !guard_done && opposite)) begin
                    state <= INTERPHASE;
                end else begin
                    active      <= 1'b1;
                    en          <= frame_code != '0;
                    dir         <= frame_dir;
                    last_dir    <= frame_dir;
                    closed_once <= 1'b1;
                    phase_time  <= '0;
                    reset_count <= 4'(DAC_RESET_CYCLES - 1);
                    state       <= RESET;
                end
            end else if (active && phase_time >= 15'(TIMEOUT_CYCLES - 1)) begin
                // Time out a phase whose next frame was lost
                state   <= IDLE;
                active  <= 1'b0;
                en      <= 1'b0;
                dac_rst <= 1'b1;
                code    <= '0;
                guard   <= 8'(INTERPHASE_CYCLES);
            end else begin
                case (state)
                    INTERPHASE: if (armed && (guard_done || pend_dir == last_dir)) begin
                        active      <= 1'b1;
                        en          <= pend_code != '0;
                        dir         <= pend_dir;
                        last_dir    <= pend_dir;
                        closed_once <= 1'b1;
                        phase_time  <= '0;
                        reset_count <= 4'(DAC_RESET_CYCLES - 1);
                        state       <= RESET;
                    end
                    RESET: begin
                        if (reset_count == 4'd0) begin
                            dac_rst <= 1'b0;
                            state   <= RUN;
                        end else begin
                            reset_count <= reset_count - 4'd1;
                        end
                    end
                    RUN: code <= pend_code;
                    default: ;
                endcase
            end
        end
    end

endmodule
