// SAR controller for the steered LO path's trim. A rising edge of enable, or reset release with
// enable high, raises cal_en, parks coarse_eff at 0 and runs one bit without a strobe while the
// calibration core powers up. It then resolves trim[4:0] from the MSB in 9 clocks a bit: hold A
// with swap low, hold B with swap high, then a strobe whose dec keeps (1) or clears (0) the bit a
// clock later, as the next bit's hold A starts. done rises 55 clocks after the start, and
// the trim is then held until reset while coarse_eff follows coarse. Enable low aborts a search
// and clears cal_en, done and trim until enable rises again. reset_n, enable and coarse pass
// through two-flop synchronisers because they arrive asynchronously.
module lo_align_ctrl (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       enable,
    input  logic       dec,
    input  logic [3:0] coarse,
    output logic       swap,
    output logic       hold_a,
    output logic       hold_b,
    output logic       strobe,
    output logic       cal_en,
    output logic       done,
    output logic [4:0] trim,
    output logic [3:0] coarse_eff
);

    localparam int SettleClocks = 9;
    localparam int BitClocks = 9;
    localparam logic [2:0] FirstBit = 3'd4;

    typedef enum logic [2:0] {
        Idle,
        Settle,
        Search,
        Decide,
        Held
    } state_t;

    // Reset synchroniser
    logic [1:0] reset_sync;
    logic       rst_n;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) reset_sync <= '0;
        else          reset_sync <= {reset_sync[0], 1'b1};

    assign rst_n = reset_sync[1];

    // Input synchronisers
    // These clear on the raw reset_n, so they sample enable while the reset synchroniser is
    // still releasing. A release caught late only delays them by a clock.
    logic [4:0] input_meta, input_sync;
    logic       enable_sync;
    logic [3:0] coarse_sync;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            input_meta <= '0;
            input_sync <= '0;
        end else begin
            input_meta <= {enable, coarse};
            input_sync <= input_meta;
        end

    assign {enable_sync, coarse_sync} = input_sync;

    // Sequencer
    state_t     state, state_next;
    logic [3:0] count, count_next;
    logic [2:0] bit_index, bit_index_next;
    logic [4:0] trim_next;
    logic       enable_last;
    logic [3:0] coarse_last;

    always_comb begin
        state_next     = state;
        count_next     = count + 4'd1;
        bit_index_next = bit_index;
        trim_next      = trim;

        if (!enable_sync) begin
            state_next = Idle;
            count_next = '0;
            trim_next  = '0;
        end else if (!enable_last) begin
            state_next     = Settle;
            count_next     = '0;
            bit_index_next = FirstBit;
            trim_next      = 5'b10000;
        end else begin
            case (state)
                Idle: count_next = '0;

                Settle:
                    if (count == 4'(SettleClocks - 1)) begin
                        state_next = Search;
                        count_next = '0;
                    end

                // The comparator gets two clocks from strobe to the edge that takes dec, because
                // one clock does not cover the strobe's path into the core, the comparator's 1 ns
                // and the trim logic at the slow corner. Each decision and the next trial code
                // therefore land as the next bit's hold A starts tracking.
                Search: begin
                    if (count == '0 && bit_index != FirstBit) begin
                        trim_next[bit_index + 3'd1] = dec;
                        trim_next[bit_index]        = 1'b1;
                    end
                    if (count == 4'(BitClocks - 1)) begin
                        count_next = '0;
                        if (bit_index == '0) state_next = Decide;
                        else                 bit_index_next = bit_index - 3'd1;
                    end
                end

                Decide: begin
                    trim_next[0] = dec;
                    state_next   = Held;
                    count_next   = '0;
                end

                Held: count_next = '0;

                default: ;
            endcase
        end
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state       <= Idle;
            count       <= '0;
            bit_index   <= '0;
            enable_last <= 1'b0;
            coarse_last <= '0;
        end else begin
            state       <= state_next;
            count       <= count_next;
            bit_index   <= bit_index_next;
            enable_last <= enable_sync;
            coarse_last <= coarse_sync;
        end

    // The settling clocks run a bit of their own, without a strobe. The core's bias lines and
    // preamplifier need about 20 ns from cal_en at ss_cold, and the first bit must find the holds and
    // the swap network's kicks on the bias lines as every later bit does.
    logic calibrating;

    assign calibrating = state_next == Settle || state_next == Search || state_next == Decide;

    // Registered outputs
    // Every output comes straight from a flop, so the trim bank and the holds never see a
    // decoding glitch between clock edges.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            swap       <= 1'b0;
            hold_a     <= 1'b0;
            hold_b     <= 1'b0;
            strobe     <= 1'b0;
            cal_en     <= 1'b0;
            done       <= 1'b0;
            trim       <= '0;
            coarse_eff <= '0;
        end else begin
            swap   <= calibrating && count_next >= 4'd4;
            // Each hold tracks for the last 3 clocks of its half, once the equalizing pulse after the
            // swap edge is over.
            hold_a <= calibrating && count_next >= 4'd1 && count_next <= 4'd3;
            hold_b <= calibrating && count_next >= 4'd5 && count_next <= 4'd7;
            strobe <= state_next == Search && count_next == 4'd8;
            cal_en <= calibrating;
            done   <= state_next == Held;
            trim   <= trim_next;

            // coarse is a bus, so it is taken only when two samples in a row agree, to avoid
            // steering for a clock on a code torn by the synchroniser.
            if (state_next != Held)
                coarse_eff <= '0;
            else if (coarse_sync == coarse_last)
                coarse_eff <= coarse_sync;
        end

endmodule
