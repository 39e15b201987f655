// ----------------------------------------------------------------------------
// fustrim_ctrl.sv    Calibration and reset control, core domain
// ----------------------------------------------------------------------------

module fustrim_ctrl (
    input  logic       clk,
    input  logic       por_n,
    input  logic       core_ok,
    input  logic       low,
    output logic       rst_n,
    output logic       ready,
    output logic       cal_fail,
    output logic [4:0] trim,
    output logic       sel_div,
    output logic       sel_ref,
    output logic       hyst_en,
    output logic       search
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

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------

    state_t     state;
    logic [3:0] count;
    logic [3:0] bit_last;
    logic [2:0] bit_index;
    logic [1:0] attempts;
    logic [4:0] code_next;

    // the last count of the bit under test
    assign bit_last = (bit_index == 3'd4) ? 4'(FIRST_BIT_CYCLES - 1) : 4'(BIT_CYCLES - 1);

    // the bit under test is cleared when the rail reads low
    always_comb begin
        code_next = trim;
        if (low_seen) code_next[bit_index] = 1'b0;
        if (bit_index != 3'd0) code_next[bit_index - 3'd1] = 1'b1;
    end

    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            state     <= IDLE;
            count     <= '0;
            bit_index <= 3'd4;
            attempts  <= '0;
            trim      <= MID_CODE;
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

                // the first two samples predate sel_div and are dropped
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
                    trim      <= MID_CODE;
                    bit_index <= 3'd4;
                    count     <= '0;
                    state     <= SEARCH;
                end

                SEARCH: begin
                    if (count == bit_last) begin
                        trim  <= code_next;
                        count <= '0;
                        if (bit_index == 3'd0) begin
                            search  <= 1'b0;
                            sel_ref <= 1'b0;
                            if (code_next == 5'd0 || code_next == 5'd31) begin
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
                    trim    <= MID_CODE;
                    count   <= '0;
                    state   <= QUALIFY;
                end

                // low is not read while the tap settles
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

endmodule
