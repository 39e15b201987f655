// ----------------------------------------------------------------------------
// fustrim_ctrl.sv    Calibration and reset control, core domain
// ----------------------------------------------------------------------------

module fustrim_ctrl (
    input  logic       clk,
    input  logic       por_n,
    input  logic       core_ok,
    input  logic       low,
    input  logic       high_b,
    input  logic       ov_en,
    output logic       rst_n,
    output logic       ready,
    output logic       ov,
    output logic       cal_fail,
    output logic [4:0] code_uv,
    output logic [4:0] code_ov,
    output logic       sel_div,
    output logic       sel_ref,
    output logic       hyst_en,
    output logic       search,
    output logic       ov_off
);

    // ------------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------------

    localparam int unsigned STALE_CYCLES     = 2;
    localparam int unsigned QUALIFY_CYCLES   = 4;
    localparam int unsigned BIT_CYCLES       = 8;
    // when avdd has only just come up, the trim DAC's sink gate line was
    // still 2.5 mV low at the first decision at the slow corner, so the
    // first bit is held 8 cycles longer (trim DAC notes, section 3.8)
    localparam int unsigned FIRST_BIT_CYCLES = 16;
    localparam int unsigned SETTLE_CYCLES    = 3;
    localparam int unsigned RELEASE_CYCLES   = 8;
    localparam int unsigned SEARCH_ATTEMPTS  = 3;
    localparam logic [4:0]  MID_CODE         = 5'd16;

    typedef enum logic [2:0] {
        IDLE,
        QUALIFY,
        BREAK,
        SEARCH,
        RECONNECT,
        RETRY,
        ARMED
    } state_t;

    // ------------------------------------------------------------------------
    // Synchronisers
    // ------------------------------------------------------------------------

    // a collapsed core rail restarts the monitor like a power-on reset,
    // because the flip-flops may have woken with any state
    logic reset_n;
    assign reset_n = por_n & core_ok;

    // reset asserts asynchronously and releases two edges later
    logic [1:0] por_sync;
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) por_sync <= 2'b00;
        else          por_sync <= {por_sync[0], 1'b1};

    logic run_n;
    assign run_n = por_sync[1];

    // low starts high, the safe reading of an unknown rail
    logic [1:0] low_sync;
    always_ff @(posedge clk or negedge run_n)
        if (!run_n) low_sync <= 2'b11;
        else        low_sync <= {low_sync[0], low};

    logic low_seen;
    assign low_seen = low_sync[1];

    // high_b starts low, the over-voltage reading, so that an unknown rail
    // reads as outside the window on both sides until it has been sampled
    logic [1:0] high_b_sync;
    always_ff @(posedge clk or negedge run_n)
        if (!run_n) high_b_sync <= 2'b00;
        else        high_b_sync <= {high_b_sync[0], high_b};

    logic high_b_seen;
    assign high_b_seen = high_b_sync[1];

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------

    state_t     state;
    logic [3:0] count;
    logic [3:0] bit_last;
    logic [2:0] bit_index;
    logic [1:0] attempts;
    logic [4:0] code_uv_next;
    logic [4:0] code_ov_next;
    logic       saturated;

    // the last count of the bit under test
    assign bit_last = (bit_index == 3'd4) ? 4'(FIRST_BIT_CYCLES - 1) : 4'(BIT_CYCLES - 1);

    // the bit under test is cleared by low (UV) or by high_b (OV)
    always_comb begin
        code_uv_next = code_uv;
        code_ov_next = code_ov;
        if (low_seen)    code_uv_next[bit_index] = 1'b0;
        if (high_b_seen) code_ov_next[bit_index] = 1'b0;
        if (bit_index != 3'd0) begin
            code_uv_next[bit_index - 3'd1] = 1'b1;
            code_ov_next[bit_index - 3'd1] = 1'b1;
        end
        if (!ov_en) code_ov_next = MID_CODE;
    end

    assign saturated = (code_uv_next == 5'd0) || (code_uv_next == 5'd31) ||
                       (code_ov_next == 5'd0) || (code_ov_next == 5'd31);

    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            state     <= IDLE;
            count     <= '0;
            bit_index <= 3'd4;
            attempts  <= '0;
            code_uv   <= MID_CODE;
            code_ov   <= MID_CODE;
            sel_div   <= 1'b0;
            sel_ref   <= 1'b0;
            hyst_en   <= 1'b0;
            search    <= 1'b0;
            ready     <= 1'b0;
            cal_fail  <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    sel_div <= 1'b1;
                    count   <= '0;
                    state   <= QUALIFY;
                end

                // Only the UV channel is qualified. A rail above the OV
                // threshold at start-up must still calibrate and arm.
                // The first two samples predate sel_div and are dropped.
                QUALIFY: begin
                    if (count < 4'(STALE_CYCLES)) begin
                        count <= count + 4'd1;
                    end else if (low_seen) begin
                        count <= 4'(STALE_CYCLES);
                    end else if (count == 4'(STALE_CYCLES + QUALIFY_CYCLES - 1)) begin
                        sel_div <= 1'b0;
                        state   <= BREAK;
                    end else begin
                        count <= count + 4'd1;
                    end
                end

                // sel_div has opened one edge before sel_ref closes
                BREAK: begin
                    sel_ref   <= 1'b1;
                    search    <= 1'b1;
                    code_uv   <= MID_CODE;
                    code_ov   <= MID_CODE;
                    bit_index <= 3'd4;
                    count     <= '0;
                    state     <= SEARCH;
                end

                SEARCH: begin
                    if (count == bit_last) begin
                        code_uv <= code_uv_next;
                        code_ov <= code_ov_next;
                        count   <= '0;
                        if (bit_index == 3'd0) begin
                            search  <= 1'b0;
                            sel_ref <= 1'b0;
                            if (saturated) begin
                                if (attempts == 2'(SEARCH_ATTEMPTS - 1)) begin
                                    cal_fail <= 1'b1;
                                    state    <= RECONNECT;
                                end else begin
                                    attempts <= attempts + 2'd1;
                                    state    <= RETRY;
                                end
                            end else begin
                                state <= RECONNECT;
                            end
                        end else begin
                            bit_index <= bit_index - 3'd1;
                        end
                    end else begin
                        count <= count + 4'd1;
                    end
                end

                // sel_ref has opened one edge before sel_div closes
                RETRY: begin
                    sel_div <= 1'b1;
                    code_uv <= MID_CODE;
                    code_ov <= MID_CODE;
                    count   <= '0;
                    state   <= QUALIFY;
                end

                // neither decision is read while the taps settle
                RECONNECT: begin
                    sel_div <= 1'b1;
                    if (count == 4'(SETTLE_CYCLES - 1)) begin
                        hyst_en <= 1'b1;
                        ready   <= 1'b1;
                        state   <= ARMED;
                    end else begin
                        count <= count + 4'd1;
                    end
                end

                ARMED: ;

                default: state <= IDLE;
            endcase
        end
    end

    // ------------------------------------------------------------------------
    // Brown-out reset
    // ------------------------------------------------------------------------

    // low clears the release chain at once, so reset never waits for a clock
    logic release_clear;
    assign release_clear = low | ~ready;

    logic [RELEASE_CYCLES-1:0] release_chain;
    always_ff @(posedge clk or posedge release_clear)
        if (release_clear) release_chain <= '0;
        else               release_chain <= {release_chain[RELEASE_CYCLES-2:0], 1'b1};

    assign rst_n = release_chain[RELEASE_CYCLES-1];

    // ------------------------------------------------------------------------
    // Over-voltage flag
    // ------------------------------------------------------------------------

    // A full chain reads clear. It is filled while the monitor is not armed,
    // so that ov follows high_b from the first armed cycle, and high_b low
    // empties it at once, without a clock.
    logic ov_trip;
    assign ov_trip = ready & ov_en & ~high_b;

    logic ov_clear;
    assign ov_clear = ov_trip | ~run_n;

    logic [RELEASE_CYCLES-1:0] ov_chain;
    always_ff @(posedge clk or posedge ov_clear)
        if (ov_clear)    ov_chain <= '0;
        else if (!ready) ov_chain <= '1;
        else             ov_chain <= {ov_chain[RELEASE_CYCLES-2:0], 1'b1};

    // A reset clears ready and the chain together, and an empty chain
    // would raise ov if it cleared first. run_n falls ahead of both, so it
    // gates the flag.
    assign ov = run_n & ready & ov_en & ~ov_chain[RELEASE_CYCLES-1];

    // ov_off follows the strap without a register, so it holds in reset too.
    // Its level shifter wakes low, which runs the OV bias from the moment
    // avdd rises.
    assign ov_off = ~ov_en;

endmodule
