// logic_tb: self-checking Icarus bench (iverilog -g2012) of the trim register horiref_trim_reg.
// Run by benches/logic_tb.py. The clock runs at 50 MHz: rising edges at 10, 30, 50 ... ns.
// Inputs change at a drive point, 4 ns after a rising edge (4 ns hold, 16 ns setup margin);
// rst_n may also change between edges, at least 1 ns from either edge. Each cycle checks trim
// 1 ns after the falling edge, 1 ns before the rising edge and 1 ns after it, and 0.5 ns after
// rst_n falls. A monitor fails any change of trim that is not at a rising clock edge or at a
// falling edge of rst_n. Tests, each counting its own failures:
//   reset   clock running, d random and ld = 0 (trim unknown, as at power-up); rst_n asserted
//           between edges and held 3 cycles with ld and d random, released with ld = 0, then 6
//           clocks with ld = 0: trim == 16 throughout
//   async   rst_n asserted between edges: trim == 16 within 0.5 ns, with no clock edge; the reset
//           wins over ld = 1 at a rising edge; released between edges, 16 holds to the next rise
//   load    ld = 1 loads each of the 32 codes at a rising edge, and trim holds before it
//   hold    ld = 0 with d random for 4 x 50 cycles: the code holds
//   random  2500 cycles from a fixed seed: ld and d random, an asynchronous reset about one cycle
//           in 40, held for 1..3 rising edges, against the reference model of this file
//   edge    the monitor above
// From the first reset on, every check counts each x or z bit of trim in unknown_outputs, and such
// a check is one failure. At the end it prints "failures = N" and "unknown_outputs = N"; the
// time-out stops it before those lines.
`timescale 1ns / 1ps

module logic_tb;
    localparam real  HALF     = 10.0;      // half period, ns
    localparam real  T_DRIVE  = 4.0;       // drive point after the rising edge, ns
    localparam int   N_RANDOM = 2500;      // cycles of the random test
    localparam int   SEED     = 20261223;  // fixed seed
    localparam [4:0] MID_CODE = 5'd16;     // the specification's reset code

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       ld = 1'b0;
    logic [4:0] d = 5'd0;
    logic [4:0] trim;

    horiref_trim_reg dut (.clk(clk), .rst_n(rst_n), .ld(ld), .d(d), .trim(trim));

    always #(HALF) clk = ~clk;

    typedef enum int {T_RESET, T_ASYNC, T_LOAD, T_HOLD, T_RANDOM, T_EDGE, N_TESTS} test_t;
    string      test_name [N_TESTS] = '{"reset", "async", "load", "hold", "random", "edge"};
    int         fails [N_TESTS] = '{0, 0, 0, 0, 0, 0};
    int         unknown_outputs = 0;
    int         n_checks = 0, n_resets = 0;
    test_t      current = T_RESET;
    bit         armed = 1'b0;          // from the first fall of rst_n on
    integer     seed = SEED;
    logic [4:0] model = 5'bx;          // the reference model: the code the register must hold
    logic [4:0] hold_codes [4] = '{5'd0, 5'd31, 5'd21, 5'd10};

    // -- checks --------------------------------------------------------------------------------
    task automatic fail(input test_t t, input string what, input string expected, input logic [4:0] got);
        fails[t]++;
        $display("FAIL at %0.3f ns, test %s: %s: expected %s, got %b", $realtime, test_name[t],
                 what, expected, got);
    endtask

    function automatic int unknown_bits(input logic [4:0] v);
        int n = 0;
        for (int i = 0; i < 5; i++)
            if (v[i] !== 1'b0 && v[i] !== 1'b1) n++;
        return n;
    endfunction

    // trim against the model: an unknown bit or a mismatch is one failure of the current test
    task automatic check(input string what);
        int n = unknown_bits(trim);
        n_checks++;
        if (n > 0) begin
            unknown_outputs += n;
            fail(current, {what, ", unknown bits"}, $sformatf("%b", model), trim);
        end else if (trim !== model) begin
            fail(current, what, $sformatf("%b", model), trim);
        end
    endtask

    // -- edge monitor: trim moves only at a rising clock edge or when rst_n falls ---------------
    realtime t_rise = -1.0, t_rst_fall = -1.0;
    always @(posedge clk) t_rise = $realtime;
    always @(negedge rst_n) begin
        t_rst_fall = $realtime;
        armed = 1'b1;
        n_resets++;
    end
    always @(trim)
        if (armed && $realtime != t_rise && $realtime != t_rst_fall)
            fail(T_EDGE, "trim changed off a rising clock edge and off a fall of rst_n", "no change", trim);

    // -- one clock cycle, from a drive point to the next ----------------------------------------
    // Sets ld and d; if rst_at >= 0, rst_n goes to rst_to at rst_at ns after the drive point, which
    // must lie in 0..5 or 8..14 (1 ns or more from the edges at 6 and 16, clear of the checks).
    // Checks at 7 (after the falling edge), 15 (before the rising edge) and 17 (after it); the
    // model takes the rising edge at 16 as the specification says.
    task automatic cycle(input logic ld_v, input logic [4:0] d_v,
                         input real rst_at = -1.0, input logic rst_to = 1'b0);
        realtime t0 = $realtime;
        bit pending = (rst_at >= 0.0);
        real marks [3] = '{HALF - T_DRIVE + 1.0, 2*HALF - T_DRIVE - 1.0, 2*HALF - T_DRIVE + 1.0};
        string names [3] = '{"after the falling edge", "before the rising edge", "after the rising edge"};
        ld = ld_v;
        d  = d_v;
        for (int k = 0; k < 3; k++) begin
            if (pending && rst_at < marks[k]) begin
                #(t0 + rst_at - $realtime);
                rst_n = rst_to;
                pending = 1'b0;
                if (!rst_to) begin
                    model = MID_CODE;
                    #(0.5);
                    check("0.5 ns after rst_n fell");
                end
            end
            #(t0 + marks[k] - $realtime);
            if (k == 2) begin
                if (!rst_n)    model = MID_CODE;
                else if (ld_v) model = d_v;
            end
            check(names[k]);
        end
        #(t0 + 2*HALF - $realtime);
    endtask

    function automatic int urand(input int n);
        return $unsigned($random(seed)) % n;
    endfunction

    function automatic logic [4:0] rand5();
        return 5'(urand(32));
    endfunction

    // a reset time between edges: 0..5 or 8..14 ns after the drive point
    function automatic real rand_rst_at();
        int k = urand(13);
        return (k < 6) ? real'(k) : real'(k + 2);
    endfunction

    // -- the sequence --------------------------------------------------------------------------
    initial begin : run
        int total, hold_left;

        @(posedge clk);
        #(T_DRIVE);

        // reset: two cycles with d random and ld = 0 before it, so that trim is still unknown as at
        // power-up and the reset must set every bit (no check yet)
        current = T_RESET;
        for (int i = 0; i < 2; i++) begin
            ld = 1'b0;
            d  = rand5();
            #(2*HALF);
        end
        cycle(urand(2), rand5(), 1.0, 1'b0);            // asserted 1 ns after the drive point
        for (int i = 0; i < 2; i++) cycle(urand(2), rand5());
        cycle(1'b0, rand5(), 0.0, 1'b1);                // released with ld = 0
        for (int i = 0; i < 6; i++) cycle(1'b0, rand5());

        // async
        current = T_ASYNC;
        cycle(1'b1, 5'd5);                              // load 5
        cycle(1'b0, 5'd5, 9.0, 1'b0);                   // 3 ns after the falling edge: 5 -> 16
        cycle(1'b1, 5'd9);                              // a rising edge under reset with ld = 1
        cycle(1'b1, 5'd9, 9.0, 1'b1);                   // released between edges: 16, then 9
        cycle(1'b1, 5'd30, 13.0, 1'b0);                 // 3 ns before a rising edge: 9 -> 16
        cycle(1'b0, 5'd30, 0.0, 1'b1);                  // released: 16 holds

        // load: every code, each one different from the code held before it
        current = T_LOAD;
        for (int code = 0; code < 32; code++) begin
            if (model == 5'(code)) cycle(1'b1, ~5'(code));
            cycle(1'b1, 5'(code));
        end

        // hold
        current = T_HOLD;
        for (int k = 0; k < 4; k++) begin
            cycle(1'b1, hold_codes[k]);
            for (int i = 0; i < 50; i++) cycle(1'b0, rand5());
        end

        // random
        current = T_RANDOM;
        hold_left = 0;
        for (int i = 0; i < N_RANDOM; i++) begin
            if (rst_n && urand(40) == 0) begin
                hold_left = 1 + urand(3);               // rising edges under reset
                cycle(urand(2), rand5(), rand_rst_at(), 1'b0);
            end else if (!rst_n && hold_left <= 1) begin
                cycle(urand(2), rand5(), rand_rst_at(), 1'b1);
            end else begin
                hold_left--;
                cycle(urand(2), rand5());
            end
        end

        $display("%0d checks of trim, %0d falls of rst_n, %0d cycles", n_checks, n_resets,
                 int'(($realtime - T_DRIVE) / (2*HALF)));
        total = 0;
        for (int t = 0; t < N_TESTS; t++) begin
            $display("test %s: %0d failures", test_name[t], fails[t]);
            total += fails[t];
        end
        $display("failures = %0d", total);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // time-out, by simulated time: about 2800 cycles are needed
    initial begin
        #(2*HALF*5000);
        $display("FATAL: logic_tb timed out at %0.3f ns, before the end of its tests", $realtime);
        $finish;
    end
endmodule
