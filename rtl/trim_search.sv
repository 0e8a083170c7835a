// Offset trim search of the romslice channel.
//
// A rising edge of cal loads the code with 1000000 and runs a binary search from the MSB: each bit is
// set with the lower bits clear, the DAC and preamplifier settle for 4 clocks, and the bit is kept when
// the synchronised flag was low in at least 4 of the next 8 clocks. After 84 clocks done rises, the code
// holds, and the search stops its own clock with a kit clock gate until cal changes again. cal is
// ignored until 48 clocks after en and rst_n are both high, so the channel has woken up, and en
// falling during a search stops it with done low and the code it held before the search. en, like
// cal, comes from a register of the system on clk.
`timescale 1ns / 1ps

module trim_search (
    input wire clk,
    input wire rst_n,
    input wire en,
    input wire cal,
    input wire flag,
    output wire [6:0] trim,
    output wire done
);

    localparam logic [6:0] MIDSCALE = 7'b1000000;

    // free clock buffer
    // The one sink of clk, placed here so that clock tree synthesis leaves the free clock alone.
    wire free_clk;

    sky130_fd_sc_hd__clkbuf_4 free_buffer (
        .A(clk),
        .X(free_clk)
    );

    // wake-up count
    // A 6-bit LFSR counts the clocks after en and rst_n are both high, behind a gate of its own
    // that closes once ready is set, 48 clocks on. It shifts through one gate where a binary
    // count missed the period at ss, 1.60 V, -40 C, and its XNOR feedback lets it start from zero.
    // near marks the last state but one, so ready, which sits on the free clock ahead of the
    // gated ones because it reaches the search's clock gate, is set through a single gate. en low
    // or rst_n clears the count at once, so a search sees ready fall before the next edge.
    localparam logic [5:0] WAKE_NEAR = 6'b010001;    // 46 shifts from zero

    logic [5:0] wake_count;
    logic near;
    logic ready;
    wire awake_n = rst_n & en;
    wire wake_clk;

    sky130_fd_sc_hd__dlclkp_1 wake_gate (
        .CLK(free_clk),
        .GATE(en & ~ready),
        .GCLK(wake_clk)
    );

    always_ff @(posedge wake_clk or negedge awake_n)
        if (!awake_n) begin
            wake_count <= 6'd0;
            near <= 1'b0;
        end else begin
            wake_count <= {wake_count[4:0], ~(wake_count[5] ^ wake_count[4])};
            near <= wake_count == WAKE_NEAR;
        end

    always_ff @(posedge free_clk or negedge awake_n)
        if (!awake_n) ready <= 1'b0;
        else ready <= ready | near;

    // cal as the search sees it
    wire cal_ok = cal & ready;

    // clock gate and clock buffer
    // Only the two gates and ready run on the free clock. The search's gate opens
    // while a search is busy and on any edge where cal differs from its last sampled value, so a
    // rising cal is seen on the very edge it reaches.
    // rst_n closes it, so no flip-flop gets an edge on the clock that releases the reset.
    // The flip-flops behind the enable and done sit straight on the gate's output and the rest
    // behind one buffer, placed here rather than by clock tree synthesis, because the enable must
    // settle within the cycle of the gate's own clock edge and done within the cycle of the system.
    // For the same reason the enable is a kit cell, so that the flip-flops reach it through one
    // gate and only cal and rst_n, which come early, pass two.
    logic cal_last;
    logic open_low;
    logic closed_high;
    wire gate_enable;
    wire search_clk;
    wire sequence_clk;

    sky130_fd_sc_hd__a2bb2o_1 enable (
        .A1_N(closed_high),
        .A2_N(~(rst_n & cal_ok)),
        .B1(rst_n & ~cal_ok),
        .B2(open_low),
        .X(gate_enable)
    );

    sky130_fd_sc_hd__dlclkp_4 gate (
        .CLK(free_clk),
        .GATE(gate_enable),
        .GCLK(search_clk)
    );

    sky130_fd_sc_hd__clkbuf_8 sequence_buffer (
        .A(search_clk),
        .X(sequence_clk)
    );

    // edge detector, enable and done
    // open_low and closed_high hold the enable for each level of cal, so the gated side of the
    // enable passes one gate. open_low is high and closed_high low while a search is busy.
    // A cal that is already high when rst_n is released counts as a rising edge.
    // ending marks the final bit's last phase. It comes from near_end through one gate only,
    // because near_end sits behind the buffer and its clock arrives later.
    // fresh marks the clock after a start from idle with the code in use, as opposed to a
    // restart or a start after an aborted search, and aborting a search that loses ready.
    logic near_end;
    logic ending;
    logic finished;
    logic starting;
    logic fresh;
    logic restored;
    wire busy = open_low & ~closed_high;
    wire start = cal_ok & ~cal_last;
    wire aborting = busy & ~ready;
    wire staying = busy & ~ending & ready;

    always_ff @(posedge search_clk or negedge rst_n)
        if (!rst_n) begin
            cal_last <= 1'b0;
            open_low <= 1'b0;
            closed_high <= 1'b0;
            ending <= 1'b0;
            finished <= 1'b0;
            starting <= 1'b0;
            fresh <= 1'b0;
        end else begin
            cal_last <= cal_ok;
            open_low <= cal_ok | staying;
            closed_high <= cal_ok & cal_last & ~staying;
            ending <= near_end & ~start & ~starting & ~aborting;
            finished <= ~start & ~aborting & (finished | ending);
            starting <= start;
            fresh <= start & ~busy & ~restored;
        end

    // flag synchroniser, phase, vote tally, bit pointer, code
    logic [1:0] low_sync;
    logic [5:0] phase;
    logic [3:0] tally;
    logic [6:0] trial;
    logic last;
    logic verdict;
    logic [6:0] decided;
    logic [6:0] code;
    logic [6:0] held;

    wire low = low_sync[1];

    // The phase is a 12-state Johnson count: 4 settling states, then 8 voting states. Two
    // neighbouring bits decode any state.
    wire voting = phase[3] | phase[5];
    wire before_last = phase[4] & ~phase[3];
    wire before_near_end = phase[3] & ~phase[2];

    // tally is a thermometer of the low votes, full at 4. On the last phase it holds the first
    // seven votes, so the eighth only has to pass one gate to decide the bit.
    wire keep = tally[3] | (tally[2] & low);

    always_ff @(posedge sequence_clk or negedge rst_n)
        if (!rst_n) low_sync <= 2'b00;
        else low_sync <= {low_sync[0], ~flag};

    // The tally clears during the settling phases, so a restart needs no clear of its own.
    always_ff @(posedge sequence_clk or negedge rst_n)
        if (!rst_n) tally <= 4'd0;
        else if (!voting) tally <= 4'd0;
        else tally <= tally | {tally[2:0] & {3{low}}, low};

    // The flip-flops behind the buffer restart one clock after the start edge, from starting,
    // because cal itself would need more hold delay at their late clock than the enable can spare.
    // They restart in the second phase, so the timing of the search is unchanged, and trim shows
    // 1000000 meanwhile.
    // code holds the decided bits and trial the bit on trial, which is empty outside a search,
    // so after reset code holds 1000000 itself. On the last phase the decision goes to verdict
    // alone and decided marks its bit, which the code takes in on the next clock. trim shows the
    // verdict meanwhile, so the DAC sees the decision on the edge that makes it, and the eighth
    // vote drives a single flip-flop.
    always_ff @(posedge sequence_clk or negedge rst_n)
        if (!rst_n) begin
            phase <= 6'd0;
            last <= 1'b0;
            near_end <= 1'b0;
            trial <= 7'd0;
            verdict <= 1'b0;
            decided <= 7'd0;
            code <= MIDSCALE;
        end else begin
            phase <= starting ? 6'b000001 : {phase[4:0], ~phase[5]};
            last <= ~starting & before_last;
            near_end <= ~starting & before_near_end & trial[0];
            verdict <= keep;
            if (starting) begin
                trial <= MIDSCALE;
                decided <= 7'd0;
                code <= 7'd0;
            end else begin
                if (last) trial <= trial >> 1;
                decided <= last ? trial : 7'd0;
                code <= code | (decided & {7{verdict}});
            end
        end

    // held keeps the code in use when a search starts from idle, and trim shows it again once a
    // search is aborted, until the next start. It sits outside the code's own loop, which has no
    // slack to spare at ss, 1.60 V, -40 C.
    always_ff @(posedge sequence_clk or negedge rst_n)
        if (!rst_n) begin
            held <= MIDSCALE;
            restored <= 1'b0;
        end else begin
            if (fresh) held <= code;
            restored <= aborting | (restored & ~starting);
        end

    assign trim = starting ? MIDSCALE : restored ? held : code | trial | (decided & {7{verdict}});
    assign done = finished;

endmodule
