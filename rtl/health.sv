// Raw-bit health test
`timescale 1ns / 1ps

module health #(
    parameter int RepeatCutoff = 41,
    parameter int WindowSize = 1024,
    parameter int ProportionCutoff = 796,
    parameter int AlarmHold = 16,
    parameter int LagCount = 16,
    // reached with probability 2^-20 per window, over the 16 lags, by raw bits of 0.5 bit of
    // min-entropy each given the bits before, the entropy that the two cutoffs above assume
    parameter int LagCutoff = 788
) (
    input  logic clk,
    input  logic pd_n,
    input  logic let_go,
    input  logic raw,
    input  logic ref_alarm,
    output logic valid,
    output logic health_fail
);

    localparam int RepeatBits = $clog2(RepeatCutoff + 1);
    localparam int IndexBits = $clog2(WindowSize);
    localparam int CountBits = $clog2(WindowSize + 1);
    localparam int AlarmBits = $clog2(AlarmHold + 1);
    localparam int LagBits = $clog2(WindowSize - LagCount + 1);

    logic                  run;
    logic [1:0]            run_sync;
    logic                  rst_n;
    logic                  last_bit;
    logic [RepeatBits-1:0] repeat_count;
    logic                  reference_bit;
    logic [IndexBits-1:0]  window_index;
    logic [CountBits-1:0]  match_count;
    logic [IndexBits-1:0]  samples_seen;
    logic [1:0]            alarm_sync;
    logic [AlarmBits-1:0]  alarm_count;
    logic [LagCount:1]     history;
    logic [LagCount:1][LagBits-1:0] lag_count;

    logic [RepeatBits-1:0] repeat_next;
    logic [CountBits-1:0]  match_next;
    logic [AlarmBits-1:0]  alarm_next;
    logic [LagCount:1][LagBits-1:0] lag_next;
    logic                  lag_fail;
    logic                  fail_now;
    logic                  started;

    // Hold reset in power-down and until the core is let go, so that a supply ramp with PD_N
    // high starts the test over as well
    assign run = pd_n & let_go;

    // Release reset two falling edges after run rises
    always_ff @(negedge clk or negedge run) begin
        if (!run) run_sync <= '0;
        else      run_sync <= {run_sync[0], 1'b1};
    end

    assign rst_n = run_sync[1];

    // Repetition count
    always_comb begin
        if (samples_seen != '0 && raw == last_bit)
            repeat_next = (repeat_count == RepeatBits'(RepeatCutoff)) ? repeat_count
                                                                       : repeat_count + 1'b1;
        else
            repeat_next = RepeatBits'(1);
    end

    // Adaptive proportion, the first bit of each window is the reference
    always_comb begin
        if (window_index == '0)
            match_next = CountBits'(1);
        else
            match_next = match_count + CountBits'(raw == reference_bit);
    end

    // REF alarm, asynchronous to CLK, so it passes two flops and must last AlarmHold samples
    always_comb begin
        if (!alarm_sync[1])
            alarm_next = '0;
        else
            alarm_next = (alarm_count == AlarmBits'(AlarmHold)) ? alarm_count : alarm_count + 1'b1;
    end

    // Lag test: in each window, from its sample LagCount on, count for every lag 1 to LagCount
    // the samples equal to the sample that many before. A periodic orbit, whose raw bits pass the
    // two tests above, repeats itself within some lag of 1 to 16 samples.
    always_comb begin
        lag_fail = 1'b0;
        for (int lag = 1; lag <= LagCount; lag++) begin
            if (window_index == '0)
                lag_next[lag] = '0;
            else if (window_index >= IndexBits'(LagCount))
                lag_next[lag] = lag_count[lag] + LagBits'(raw == history[lag]);
            else
                lag_next[lag] = lag_count[lag];
            lag_fail = lag_fail | (lag_next[lag] >= LagBits'(LagCutoff));
        end
    end

    assign fail_now = (repeat_next >= RepeatBits'(RepeatCutoff))
                    | (match_next >= CountBits'(ProportionCutoff))
                    | (alarm_next >= AlarmBits'(AlarmHold))
                    | lag_fail;
    assign started = (samples_seen == IndexBits'(WindowSize - 1));

    // Sample RAW on the falling edge, half a period after the comparator decides
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            last_bit      <= 1'b0;
            repeat_count  <= '0;
            reference_bit <= 1'b0;
            window_index  <= '0;
            match_count   <= '0;
            samples_seen  <= '0;
            alarm_sync    <= '0;
            alarm_count   <= '0;
            history       <= '0;
            lag_count     <= '0;
            health_fail   <= 1'b0;
            valid         <= 1'b0;
        end else begin
            last_bit     <= raw;
            repeat_count <= repeat_next;
            match_count  <= match_next;
            window_index <= window_index + 1'b1;
            alarm_sync   <= {alarm_sync[0], ref_alarm};
            alarm_count  <= alarm_next;
            history      <= {history[LagCount-1:1], raw};
            lag_count    <= lag_next;
            if (window_index == '0)
                reference_bit <= raw;
            if (!started)
                samples_seen <= samples_seen + 1'b1;

            // Hold a failure until reset
            health_fail <= health_fail | fail_now;
            valid       <= started & ~health_fail & ~fail_now;
        end
    end

endmodule
