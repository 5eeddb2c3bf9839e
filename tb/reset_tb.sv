// Health test reset testbench
`timescale 1ns / 1ps

module reset_tb;

    localparam real Period = 500.0;
    localparam int Samples = 3000;
    localparam int Cases = 3;
    localparam int ShownUnknowns = 10;

    logic clk = 1'b0;
    logic [Cases-1:0] pd_n = 3'b0xx;
    logic [Cases-1:0] let_go = 3'b0xx;
    logic [Cases-1:0] raw;
    logic [Cases-1:0] ref_alarm;
    logic [Cases-1:0] valid;
    logic [Cases-1:0] health_fail;
    bit [Cases-1:0] checking = '0;
    bit [Cases-1:0] valid_seen = '0;
    int unknown_outputs [Cases];
    int checks [Cases];
    int shown = 0;

    for (genvar unit = 0; unit < Cases; unit++) begin : units
        health dut (
            .clk(clk),
            .pd_n(pd_n[unit]),
            .let_go(let_go[unit]),
            .raw(raw[unit]),
            .ref_alarm(ref_alarm[unit]),
            .valid(valid[unit]),
            .health_fail(health_fail[unit])
        );
    end

    // Stop a hung run
    initial begin
        #((Samples + 100) * 2 * Period);
        $fatal(1, "reset_tb: time-out");
    end

    // Check both outputs after every edge and every pin change
    task automatic check_outputs(input string moment);
        for (int unit = 0; unit < Cases; unit++) begin
            if (checking[unit]) begin
                checks[unit] = checks[unit] + 1;
                if ($isunknown(valid[unit]) || $isunknown(health_fail[unit])) begin
                    unknown_outputs[unit] = unknown_outputs[unit] + 1;
                    if (shown < ShownUnknowns)
                        $display("FAIL case %0d: valid %b health_fail %b after %s at %0t ns",
                                 unit, valid[unit], health_fail[unit], moment, $time);
                    shown = shown + 1;
                end
                if (valid[unit] === 1'b1)
                    valid_seen[unit] = 1'b1;
            end
        end
    endtask

    always @(clk) begin
        #1;
        check_outputs(clk ? "rising edge" : "falling edge");
    end

    always @(pd_n or let_go) begin
        #1;
        check_outputs("pin change");
    end

    // Arm case 2 on the first falling edge. Its pins are low from time zero with no edge, so the
    // asynchronous clear never fires and reset first takes effect on that edge.
    initial begin
        @(negedge clk);
        checking[2] = 1'b1;
    end

    // Raw bits from a fixed-seed xorshift32 and a quiet REF alarm, both unknown until the core is
    // let go
    bit [31:0] random_state = 32'h1d87_2b41;

    always @(posedge clk) begin
        #(Period / 8);
        random_state ^= random_state << 13;
        random_state ^= random_state >> 17;
        random_state ^= random_state << 5;
        for (int unit = 0; unit < Cases; unit++) begin
            raw[unit] <= (pd_n[unit] === 1'b1 && let_go[unit] === 1'b1) ? random_state[unit] : 1'bx;
            ref_alarm[unit] <= (pd_n[unit] === 1'b1 && let_go[unit] === 1'b1) ? 1'b0 : 1'bx;
        end
    end

    // Clock, from 1 us after power-up
    initial begin
        #1000;
        forever begin
            clk = 1'b1;
            #(Period / 2);
            clk = 1'b0;
            #(Period / 2);
        end
    end

    initial begin
        int edges;
        int total;

        // Bring the pins of cases 0 and 1 up from unknown, case 1 as on a supply ramp with pd_n high
        #10;
        pd_n[1:0] = 2'b10;
        let_go[1:0] = 2'b00;
        checking[1:0] = 2'b11;
        $display("powered up, clock starts at 1 us");

        // Let case 1 go after four edges
        edges = 0;
        while (edges < 4) begin
            @(clk);
            edges = edges + 1;
        end
        #(Period / 8);
        let_go[1] = 1'b1;
        $display("case 1: let_go high");

        // Release cases 0 and 2: pd_n first, let_go two clocks later
        repeat (2) @(posedge clk);
        #(Period / 8);
        pd_n[0] = 1'b1;
        pd_n[2] = 1'b1;
        repeat (2) @(posedge clk);
        #(Period / 8);
        let_go[0] = 1'b1;
        let_go[2] = 1'b1;
        $display("cases 0 and 2: released");

        repeat (Samples) @(posedge clk);
        for (int unit = 0; unit < Cases; unit++)
            $display("case %0d: %0d checks, %0d unknown, VALID %0s", unit, checks[unit], unknown_outputs[unit],
                     valid_seen[unit] ? "asserted" : "never asserted");
        total = 0;
        for (int unit = 0; unit < Cases; unit++)
            total = total + unknown_outputs[unit];
        $display("unknown_outputs = %0d", total);
        $finish;
    end

endmodule
