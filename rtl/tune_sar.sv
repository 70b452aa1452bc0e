// =============================================================================
// tune_sar.sv : f0 tuning loop sequencer and SAR
// =============================================================================
`timescale 1ns / 1ps

module tune_sar (
    input  logic       CLK,
    input  logic       RESETN,
    input  logic       READY,
    input  logic       TUNE,
    input  logic       DEC,
    output logic [4:0] CODE,
    output logic       TP,
    output logic       KREF,
    output logic       EN,
    output logic       STEER,
    output logic       AZ,
    output logic       CLR,
    output logic       BUSY,
    output logic       LOAD,
    output logic       DONE
);

    // ---------------------------------------------------------------------
    // Run timing in CLK cycles
    // ---------------------------------------------------------------------
    localparam int PREPARE_LONG = 64 + 128;  // settling, then two reference periods
    localparam int AZ_OPEN      = 64 + 96;   // first cycle with AZ low
    localparam int BIT_LONG     = 48 + 32 + 3;
    localparam int BIT_CLEAR    = 48;        // settling of a bit, CLR high

    typedef enum logic [1:0] {IDLE, PREPARE, TRIAL, STORE} phase_t;

    // ---------------------------------------------------------------------
    // Reset release and synchronisers
    // ---------------------------------------------------------------------
    // RESETN clears every register at once but is let go on a clock edge, so
    // no register sees its release inside the recovery window.
    logic [1:0] reset_sync;
    logic       rst_n;

    always_ff @(posedge CLK or negedge RESETN)
        if (!RESETN) reset_sync <= 2'b00;
        else         reset_sync <= {reset_sync[0], 1'b1};

    assign rst_n = reset_sync[1];

    logic [1:0] ready_sync, tune_sync, dec_sync;
    logic       tune_last;

    always_ff @(posedge CLK or negedge rst_n)
        if (!rst_n) begin
            ready_sync <= 2'b00;
            tune_sync  <= 2'b00;
            dec_sync   <= 2'b00;
            tune_last  <= 1'b0;
        end else begin
            ready_sync <= {ready_sync[0], READY};
            tune_sync  <= {tune_sync[0], TUNE};
            dec_sync   <= {dec_sync[0], DEC};
            tune_last  <= tune_sync[1];
        end

    wire ready    = ready_sync[1];
    wire above    = dec_sync[1];
    wire tune_req = tune_sync[1] & ~tune_last;

    // ---------------------------------------------------------------------
    // Sequence and search
    // ---------------------------------------------------------------------
    phase_t     phase, phase_next;
    logic [7:0] count, count_next;   // cycle inside PREPARE or inside a bit
    logic [2:0] tick, tick_next;     // test-current period, free running in a run
    logic [2:0] trial, trial_next;   // bit under trial, 4 is the MSB
    logic [4:0] code, code_next;
    logic       pending, pending_next;
    logic       done, done_next;

    // The first run waits for READY after reset, a TUNE request waits for
    // READY too, and a run cut short by READY starts again when it returns.
    always_comb begin
        phase_next   = phase;
        count_next   = count + 8'd1;
        tick_next    = tick + 3'd1;
        trial_next   = trial;
        code_next    = code;
        pending_next = pending | tune_req;
        done_next    = done;

        if (phase != IDLE && !ready) begin
            phase_next   = IDLE;
            pending_next = 1'b1;
        end else if (pending_next && ready) begin
            phase_next   = PREPARE;
            count_next   = '0;
            tick_next    = '0;
            code_next    = 5'd31;
            pending_next = 1'b0;
            done_next    = 1'b0;
        end else
            case (phase)
                PREPARE:
                    if (count == PREPARE_LONG - 1) begin
                        phase_next = TRIAL;
                        count_next = '0;
                        trial_next = 3'd4;
                        code_next  = 5'b10000;
                    end
                TRIAL:
                    if (count == BIT_LONG - 1) begin
                        count_next = '0;
                        if (above) code_next[trial] = 1'b0;
                        if (trial == 3'd0)
                            phase_next = STORE;
                        else begin
                            trial_next = trial - 3'd1;
                            code_next[trial - 3'd1] = 1'b1;
                        end
                    end
                STORE: begin
                    phase_next = IDLE;
                    done_next  = 1'b1;
                end
                default: ;
            endcase

        if (phase_next == IDLE) begin
            count_next = count;
            tick_next  = tick;
        end
    end

    always_ff @(posedge CLK or negedge rst_n)
        if (!rst_n) begin
            phase   <= IDLE;
            count   <= '0;
            tick    <= '0;
            trial   <= '0;
            code    <= '0;
            pending <= 1'b1;
            done    <= 1'b0;
        end else begin
            phase   <= phase_next;
            count   <= count_next;
            tick    <= tick_next;
            trial   <= trial_next;
            code    <= code_next;
            pending <= pending_next;
            done    <= done_next;
        end

    // ---------------------------------------------------------------------
    // Outputs
    // ---------------------------------------------------------------------
    // Every output is a flop decoded from the next state: the switches behind
    // the level shifters must never see a decoder glitch.
    wire running = phase_next != IDLE;

    always_ff @(posedge CLK or negedge rst_n)
        if (!rst_n) begin
            CODE  <= '0;
            TP    <= 1'b0;
            KREF  <= 1'b0;
            EN    <= 1'b0;
            STEER <= 1'b0;
            AZ    <= 1'b0;
            CLR   <= 1'b1;
            BUSY  <= 1'b0;
            LOAD  <= 1'b0;
            DONE  <= 1'b0;
        end else begin
            CODE  <= code_next;
            EN    <= running;
            STEER <= running;
            BUSY  <= running;
            KREF  <= phase_next == PREPARE;
            AZ    <= phase_next == PREPARE && count_next < AZ_OPEN;
            CLR   <= !(phase_next == TRIAL && count_next >= BIT_CLEAR);
            LOAD  <= phase_next == STORE;
            DONE  <= done_next || phase_next == STORE;
            case (phase_next)
                PREPARE: TP <= ~count_next[5];
                TRIAL:   TP <= ~tick_next[2];
                default: TP <= 1'b0;
            endcase
        end

endmodule
