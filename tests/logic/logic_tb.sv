`timescale 1ps / 1ps

module logic_tb;
    import reumon_registers_pkg::*;

    logic        clk1g = 1'b0;
    logic        rst = 1'b1;
    logic [15:0] data = '0;
    logic [15:0] err = '0;
    logic [7:0]  mon = '0;
    logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [7:0]  paddr = '0;
    logic [31:0] pwdata = '0;
    wire  [31:0] prdata;
    wire         pready;
    wire  [5:0]  pi_code, mon_code;
    wire  [4:0]  dlev, mlev;
    wire  [2:0]  boost;

    reumon_logic dut (.*);

    localparam logic [31:0] TRAIN = 32'd1 << CONTROL_TRAIN_START;
    localparam logic [31:0] SCAN = 32'd1 << CONTROL_SCAN_START;
    localparam logic [31:0] FORCE_CODES = 32'd1 << CONTROL_FORCE;

    int failures = 0;
    time completed_at = 0;
    string test_case;

    always #500 clk1g = ~clk1g;

    task automatic fail(input string message);
        failures++;
        $display("FAIL %s: %s", test_case, message);
    endtask

    // bus master, started just after a rising edge
    task automatic access(input logic write, input logic [7:0] address, input logic [31:0] value,
                          output logic [31:0] result);
        psel = 1'b1;
        penable = 1'b0;
        pwrite = write;
        paddr = address;
        pwdata = value;
        @(posedge clk1g) #10 penable = 1'b1;
        do @(negedge clk1g); while (!pready);
        result = prdata;
        @(posedge clk1g) completed_at = $time;
        #10;
        psel = 1'b0;
        penable = 1'b0;
    endtask

    function automatic logic [31:0] forced(input logic [5:0] pi, input logic [4:0] level);
        return (32'(pi) << FORCE_PI_SHIFT) | (32'(level) << FORCE_DLEV_SHIFT);
    endfunction

    task automatic write_register(input logic [7:0] address, input logic [31:0] value);
        logic [31:0] ignored;
        access(1'b1, address, value, ignored);
    endtask

    task automatic read_register(input logic [7:0] address, output logic [31:0] value);
        access(1'b0, address, 32'd0, value);
    endtask

    task automatic cycles(input int count);
        repeat (count) @(posedge clk1g);
        #10;
    endtask

    // transmitted stream and slice stand-in
    typedef enum {PRBS, ZEROS, ONES, SLICE, VOTES} source_type;
    source_type  source = PRBS;
    logic        source_pattern = 1'b0;
    logic [30:0] source_state = 31'h7FFFFFFF;
    longint      bit_index = 0;
    longint      flips[$];
    real         target = 20.0;
    real         drift = 0.0;
    real         amplitude = 20.0;
    real         spread = 3.0;
    real         slope = 0.5;
    int          seed = 7;
    int          monitor_edge = 0;
    logic        inject = 1'b0;
    time         injected_at = 0;
    logic        last_bit = 1'b0;
    logic        next_bit = 1'b0;

    // net phase vote of each enabled cycle (1 up, -1 down, 0 none), repeated
    int          plan[$] = '{0};
    int          plan_index = 0;
    int          planned_vote = 0;

    function automatic logic source_bit();
        logic out;
        if (source == ZEROS) return 1'b0;
        if (source == ONES) return 1'b1;
        if (source_pattern) begin
            out = source_state[30];
            source_state = {source_state[29:0], source_state[30] ^ source_state[27]};
        end else begin
            out = source_state[6];
            source_state = {source_state[29:0], source_state[6] ^ source_state[5]};
        end
        return out;
    endfunction

    function automatic real phase_error();
        real error;
        error = real'(pi_code) - target;
        while (error > 32.0) error -= 64.0;
        while (error < -32.0) error += 64.0;
        return error;
    endfunction

    // a d = 1 sample sits above its level when sampled early after a one, in dLev codes
    task automatic next_word();
        logic [15:0] word_data, word_error;
        logic [7:0]  word_monitor;
        logic        previous, current;
        real         level, phase;
        phase = phase_error();
        previous = last_bit;
        current = next_bit;
        for (int k = 0; k < 16; k++) begin
            logic following;
            following = source_bit();
            if (flips.size() != 0) foreach (flips[i]) if (flips[i] == bit_index) following = ~following;
            bit_index++;
            word_data[k] = current;
            word_error[k] = 1'b0;
            if (source != ZEROS && current) begin
                level = amplitude - slope * phase * (real'(previous) - real'(following))
                        + spread * (real'(($random(seed) & 32'h7FFFFFFF) % 2001) / 1000.0 - 1.0);
                if (level < 0.5) level = 0.5;
                word_error[k] = level > real'(dlev);
            end
            previous = current;
            current = following;
        end
        last_bit = previous;
        next_bit = current;
        for (int k = 0; k < 8; k++) word_monitor[k] = int'(mlev) < monitor_edge;
        data = word_data;
        err = source == PRBS ? '0 : word_error;

        // the words of one enabled cycle's pair start where the enable is high
        if (source == VOTES) begin
            if (dut.enable) begin
                planned_vote = plan[plan_index];
                plan_index = (plan_index + 1) % plan.size();
            end
            data = planned_vote == 0 ? 16'h0000 : 16'h0006;
            err = planned_vote > 0 ? 16'h0004 : 16'h0002;
        end
        if (inject) begin
            data = 16'h0006;
            err = 16'h0004;
            inject = 1'b0;
            injected_at = $time;
        end
        mon = word_monitor;
        target += drift / 2.0;
        while (target >= 64.0) target -= 64.0;
        while (target < 0.0) target += 64.0;
    endtask

    always @(negedge clk1g) next_word();

    task automatic reset_release(input int phase);
        rst = 1'b1;
        #2000;
        repeat (phase) @(posedge clk1g);
        #100 rst = 1'b0;
        cycles(4);
    endtask

    // prbs checkers from either phase with exact error counts
    task automatic test_prbs(input logic pattern, input int phase);
        logic [31:0] value;
        longint      injected_from;
        source_pattern = pattern;
        source_state = 31'h5A5A5A5A;
        next_bit = source_bit();
        reset_release(phase);
        @(posedge dut.enable);
        $display("prbs: first enabled cycle after bit %0d", bit_index);
        write_register(REGISTER_CONTROL, 32'(pattern) << CONTROL_PATTERN);
        cycles(40);
        write_register(REGISTER_CONTROL, (32'(pattern) << CONTROL_PATTERN) | (32'd1 << CONTROL_CHECKER_CLEAR));
        cycles(20);
        read_register(REGISTER_STATUS, value);
        if (!value[STATUS_CHECKER_SYNCED]) fail($sformatf("checker not synced, status %h", value));
        injected_from = bit_index + 200;
        for (int i = 0; i < 5; i++) flips.push_back(injected_from + 333 * i + i);
        cycles(200);
        read_register(REGISTER_PRBS_ERRORS, value);
        if (value != 5) fail($sformatf("%0d errors counted for 5 injected", value));
        read_register(REGISTER_PRBS_BITS, value);
        if (value < 32 * 100 || value % 32 != 0) fail($sformatf("%0d bits counted", value));
        read_register(REGISTER_STATUS, value);
        if (!value[STATUS_CHECKER_SYNCED]) fail("checker lost sync on single errors");
        flips.delete();
    endtask

    // register accesses started on both phases of the enable
    task automatic test_registers();
        logic [31:0] value, earlier, later;
        int          writes[2] = '{0, 0};
        int          reads[2] = '{0, 0};
        time         opened;
        reset_release(0);
        for (int i = 0; i < 8; i++) begin
            if (i % 2) cycles(1);
            writes[dut.enable]++;
            write_register(REGISTER_BOOST, i);
            if (boost != 3'(i)) fail($sformatf("boost %0d after writing %0d", boost, i));
            if (i % 3 == 1) cycles(1);
            reads[dut.enable]++;
            read_register(REGISTER_BOOST, value);
            if (value != 3'(i)) fail($sformatf("read %0d after writing %0d", value, i));
            read_register(REGISTER_CYCLES, earlier);
            opened = completed_at;
            cycles(i);
            read_register(REGISTER_CYCLES, later);
            if (later - earlier != (completed_at - opened) / 2000)
                fail($sformatf("cycles moved by %0d in %0d ps", later - earlier, completed_at - opened));
        end
        if (writes[0] == 0 || writes[1] == 0 || reads[0] == 0 || reads[1] == 0)
            fail($sformatf("phases not covered, writes %0d %0d, reads %0d %0d", writes[0], writes[1], reads[0], reads[1]));
        read_register(REGISTER_ID, value);
        if (value != REUMON_ID) fail($sformatf("id %h", value));
        read_register(REGISTER_LOCK_RUN, value);
        if (value != 32'd32) fail($sformatf("LOCK_RUN resets to %0d", value));
        write_register(REGISTER_LOCK_RUN, 32'hFFFF_A5C3);
        read_register(REGISTER_LOCK_RUN, value);
        if (value != 32'h0000_A5C3) fail($sformatf("LOCK_RUN reads %h", value));
        write_register(REGISTER_LOCK_RUN, 32'd32);
        write_register(REGISTER_CONTROL, TRAIN);
        read_register(REGISTER_STATUS, value);
        if (!value[STATUS_TRAIN_BUSY]) fail("train_start did not start training");
        read_register(REGISTER_CONTROL, value);
        if (value[CONTROL_TRAIN_START]) fail("train_start did not clear itself");
    endtask

    // every scan point read exactly once, in order, with its count
    task automatic test_scan();
        logic [31:0] value, point, count;
        int          expected, point_step, point_level;
        source = ZEROS;
        reset_release(1);
        write_register(REGISTER_SCAN_WORDS, 2);
        write_register(REGISTER_CONTROL, SCAN);
        for (int step = 0; step < 64; step++) begin
            for (int level = 0; level < 32; level++) begin
                monitor_edge = (step * 7) % 33;
                do read_register(REGISTER_STATUS, value); while (!value[STATUS_SCAN_READY] && value[STATUS_SCAN_BUSY]);
                if (!value[STATUS_SCAN_READY]) begin
                    fail($sformatf("scan stopped before point %0d %0d, status %h", step, level, value));
                    return;
                end
                if ((step + level) % 2) cycles(1);
                read_register(REGISTER_SCAN_POINT, point);
                read_register(REGISTER_SCAN_COUNT, count);
                expected = level < monitor_edge ? 32 : 0;
                point_step = int'(point[SCAN_POINT_PHASE_SHIFT +: SCAN_POINT_PHASE_WIDTH]);
                point_level = int'(point[SCAN_POINT_LEVEL_SHIFT +: SCAN_POINT_LEVEL_WIDTH]);
                if (point_step != step || point_level != level)
                    fail($sformatf("point %0d %0d read as %0d %0d", step, level, point_step, point_level));
                if (count != expected) fail($sformatf("point %0d %0d counted %0d, not %0d", step, level, count, expected));
            end
        end
        read_register(REGISTER_STATUS, value);
        if (!value[STATUS_SCAN_DONE] || value[STATUS_SCAN_BUSY] || value[STATUS_SCAN_READY]) fail($sformatf("scan not done after 2048 points, status %h", value));
        write_register(REGISTER_SCAN_TIMEOUT, 40);
        write_register(REGISTER_CONTROL, SCAN);
        cycles(200);
        read_register(REGISTER_STATUS, value);
        if (!value[STATUS_SCAN_TIMEOUT] || value[STATUS_SCAN_BUSY]) fail($sformatf("unread point did not time out, status %h", value));
    endtask

    // training on the slice stand-in
    task automatic train(output logic [31:0] status);
        logic [31:0] started, ended;
        write_register(REGISTER_CONTROL, TRAIN);
        read_register(REGISTER_CYCLES, started);
        do begin
            cycles(100);
            read_register(REGISTER_STATUS, status);
            read_register(REGISTER_CYCLES, ended);
        end while (status[STATUS_TRAIN_BUSY] && ended - started < 20000);
        $display("training: ended within %0d cycles", ended - started);
    endtask

    task automatic test_cdr_sign(input real start_error);
        logic [31:0] value;
        int          start_code, moved;
        source = SLICE;
        reset_release(0);
        target = 20.0;
        write_register(REGISTER_FORCE, forced(6'(int'(20.0 + start_error)), 5'd20));
        write_register(REGISTER_CONTROL, FORCE_CODES);
        cycles(20);
        write_register(REGISTER_CONTROL, 32'h0);
        write_register(REGISTER_LOCK_TIMEOUT, 100000);
        write_register(REGISTER_DLEV_TIMEOUT, 100000);
        write_register(REGISTER_CONTROL, TRAIN);
        start_code = pi_code;
        cycles(24);
        read_register(REGISTER_CDR_INTEGRAL, value);
        moved = int'(pi_code) - start_code;
        if (start_error < 0 && !(moved > 0 && $signed(value) > 0))
            fail($sformatf("early sampling moved the code by %0d, integral %0d", moved, $signed(value)));
        if (start_error > 0 && !(moved < 0 && $signed(value) < 0))
            fail($sformatf("late sampling moved the code by %0d, integral %0d", moved, $signed(value)));
        cycles(2000);
        if (phase_error() > 4.0 || phase_error() < -4.0)
            fail($sformatf("code %0d did not settle on %0.1f", pi_code, target));
    endtask

    // every vote of a word counts, seams included
    task automatic test_seams(input logic [5:0] code, input logic early);
        int ups = 0;
        source = SLICE;
        spread = 0.0;
        target = 20.0;
        reset_release(0);
        write_register(REGISTER_FORCE, forced(code, 5'd20));
        write_register(REGISTER_CONTROL, FORCE_CODES);
        cycles(20);
        repeat (300) begin
            @(negedge clk1g);
            ups += early ? dut.u_phase_detector.ups : dut.u_phase_detector.downs;
            if (early && dut.u_phase_detector.downs != 0) fail($sformatf("%0d down votes while early", dut.u_phase_detector.downs));
            if (!early && dut.u_phase_detector.ups != 0) fail($sformatf("%0d up votes while late", dut.u_phase_detector.ups));
        end
        if (ups < 300 * 4) fail($sformatf("only %0d votes in 300 cycles", ups));
    endtask

    // one word of two up votes into a running loop, on either half of the pair
    task automatic test_latency(input int half);
        logic [16:0] phase;
        time         latency;
        source = ZEROS;
        reset_release(0);
        write_register(REGISTER_CONTROL, TRAIN);
        cycles(1200 + half);
        if (dut.cdr_pull_in) fail("pull-in still on");
        @(negedge clk1g) inject = 1'b1;
        phase = dut.u_cdr_loop.phase;
        @(negedge clk1g);
        while (dut.u_cdr_loop.phase == phase && $time - injected_at < 20000) begin
            @(posedge clk1g);
            #1;
        end
        latency = $time - 1 - injected_at;
        $display("latency: word on half %0d reaches the phase accumulator after %0d ps", half, latency);
        if (dut.u_cdr_loop.phase != phase + 17'd256) fail("the accumulator did not take one proportional step up");
        if (latency > 6000) fail($sformatf("latency %0d ps exceeds three enabled cycles", latency));
    endtask

    // the codes and the last open-eye check's counts
    task automatic read_check(output int pi, output int level, output int low, output int ones, output int zeros);
        logic [31:0] codes, counted, samples;
        read_register(REGISTER_CODES, codes);
        read_register(REGISTER_CHECK_LOW, counted);
        read_register(REGISTER_CHECK_SAMPLES, samples);
        pi = int'(codes[CODES_PI_SHIFT +: CODES_PI_WIDTH]);
        level = int'(codes[CODES_DLEV_SHIFT +: CODES_DLEV_WIDTH]);
        low = int'(counted[CHECK_LOW_COUNT_SHIFT +: CHECK_LOW_COUNT_WIDTH]);
        ones = int'(samples[CHECK_SAMPLES_ONES_SHIFT +: CHECK_SAMPLES_ONES_WIDTH]);
        zeros = int'(samples[CHECK_SAMPLES_ZEROS_SHIFT +: CHECK_SAMPLES_ZEROS_WIDTH]);
    endtask

    task automatic test_training(input source_type kind, input real height, input real noise,
                                 input string expected);
        logic [31:0] status;
        int          pi, level, low, ones, zeros;
        source = kind;
        amplitude = height;
        spread = noise;
        reset_release(0);
        train(status);
        if (expected == "trained" && !(status[STATUS_TRAINED] && !status[STATUS_LOCK_TIMEOUT] && !status[STATUS_DLEV_TIMEOUT]))
            fail($sformatf("not trained, status %h", status));
        if (expected == "lock_timeout" && !(status[STATUS_LOCK_TIMEOUT] && !status[STATUS_TRAINED]))
            fail($sformatf("no lock time-out, status %h", status));
        if (expected == "dlev_timeout" && !(status[STATUS_DLEV_TIMEOUT] && !status[STATUS_TRAINED]))
            fail($sformatf("no dlev time-out, status %h", status));
        read_check(pi, level, low, ones, zeros);
        if (status[STATUS_TRAIN_BUSY]) fail($sformatf("training still busy, status %h", status));
        $display("training: status %h, pi_code %0d, dlev %0d, last check %0d low, %0d ones, %0d zeros",
                 status, pi, level, low, ones, zeros);
    endtask

    // the first check must fail on one criterion alone, then training must end as expected
    task automatic test_refusal(input string reason);
        logic [31:0] status;
        int          pi, level, low, ones, zeros;
        source = SLICE;
        amplitude = reason == "rail" ? 40.0 : 20.0;
        reset_release(0);
        write_register(REGISTER_CONTROL, TRAIN);
        if (reason != "rail") begin
            for (int i = 0; i < 10000 && !dut.u_training_sequencer.dlev_half; i++) @(negedge clk1g);
            if (!dut.u_training_sequencer.dlev_half) fail("training never reached the check");
            source = reason == "zeros" ? ZEROS : ONES;
        end
        do read_register(REGISTER_STATUS, status); while (!status[STATUS_CHECK_FAILED] && status[STATUS_TRAIN_BUSY]);
        read_check(pi, level, low, ones, zeros);
        $display("refusal: status %h, dlev %0d, last check %0d low, %0d ones, %0d zeros", status, level, low, ones, zeros);
        if (!status[STATUS_CHECK_FAILED]) fail($sformatf("the check passed, status %h", status));
        if (low > 4) fail($sformatf("%0d low samples", low));
        if (reason == "rail" && !(level == 31 && ones >= 1024 && zeros >= 1024)) fail("the rail was not the only reason");
        if (reason == "zeros" && !(level >= 7 && ones == 0 && zeros >= 1024)) fail("missing ones were not the only reason");
        if (reason == "ones" && !(level >= 7 && zeros == 0 && ones >= 1024)) fail("missing zeros were not the only reason");
        source = SLICE;
        do begin
            cycles(100);
            read_register(REGISTER_STATUS, status);
        end while (status[STATUS_TRAIN_BUSY]);
        if (reason == "rail" && !(status[STATUS_DLEV_TIMEOUT] && !status[STATUS_TRAINED])) fail($sformatf("rail not timed out, status %h", status));
        if (reason != "rail" && !status[STATUS_TRAINED]) fail($sformatf("not trained once the words recovered, status %h", status));
    endtask

    // 300 ppm of drift is 0.307 codes an enabled cycle. A faster ramp gets time-outs long enough for the
    // integral to fill while the phase slips.
    task automatic test_tracking(input real offset, input bit long_timeouts);
        logic [31:0] status, value;
        real         worst = 0.0;
        source = SLICE;
        drift = offset;
        reset_release(0);
        if (long_timeouts) begin
            write_register(REGISTER_LOCK_TIMEOUT, 100000);
            write_register(REGISTER_DLEV_TIMEOUT, 100000);
        end
        train(status);
        if (!status[STATUS_TRAINED]) fail($sformatf("not trained at %0.3f codes a cycle, status %h", offset, status));
        for (int i = 0; i < 1000; i++) begin
            cycles(2);
            if (phase_error() > worst) worst = phase_error();
            if (-phase_error() > worst) worst = -phase_error();
        end
        read_register(REGISTER_CDR_INTEGRAL, value);
        $display("tracking: worst phase error %0.2f codes, integral %0d", worst, $signed(value));
        if (worst > 4.0) fail($sformatf("phase error reached %0.2f codes while tracking", worst));
        if ($signed(value) < int'(offset * 2048.0) - 60 || $signed(value) > int'(offset * 2048.0) + 60)
            fail($sformatf("integral %0d does not carry %0.3f codes a cycle", $signed(value), offset));
    endtask

    // 1.2 codes a cycle is beyond the integral's range of 2097 (1000 ppm), so the phase slips and the
    // integral must reach its clamp on the ramp's side and never pass either clamp
    task automatic test_clamp(input real offset);
        logic [31:0] value;
        int          integral, highest, lowest, at_clamp;
        int          clamp;
        clamp = offset > 0.0 ? 2097 : -2097;
        highest = -100000;
        lowest = 100000;
        at_clamp = 0;
        source = SLICE;
        drift = offset;
        reset_release(0);
        write_register(REGISTER_LOCK_TIMEOUT, 100000);
        write_register(REGISTER_DLEV_TIMEOUT, 100000);
        write_register(REGISTER_CONTROL, TRAIN);
        for (int read = 0; read < 800; read++) begin
            cycles(50);
            read_register(REGISTER_CDR_INTEGRAL, value);
            integral = $signed(value);
            if (integral > highest) highest = integral;
            if (integral < lowest) lowest = integral;
            if (integral == clamp) at_clamp++;
            if (integral == clamp && at_clamp == 1) $display("clamp: first at read %0d", read);
        end
        $display("clamp: integral from %0d to %0d, %0d of 800 reads at %0d", lowest, highest, at_clamp, clamp);
        if (at_clamp == 0) fail($sformatf("the integral never read %0d", clamp));
        if (highest > 2097 || lowest < -2097) fail($sformatf("the integral passed its clamp, from %0d to %0d", lowest, highest));
    endtask

    // enabled edges after train_start, with the proportional part of each phase update
    bit          recording = 1'b0;
    int          edge_index = 0;
    int          steps[$];
    int          first_window = -1;
    int          window_votes = 0, window_balance = 0, window_longest = 0;
    int          run_length = 0, run_sign = 0;
    int          windows_judged = 0, windows_locked = 0, windows_outside = 0, windows_unplanned = 0;
    int          expected_longest = 0;
    int          vote_floor = 64, balance_ceiling = 32;

    always @(posedge clk1g) begin
        if (recording && dut.enable) begin
            logic [16:0] phase_before;
            logic [16:0] integral_before;
            logic        restart_before, last_cycle;
            int          vote;
            phase_before = dut.u_cdr_loop.phase;
            integral_before = 17'(dut.u_cdr_loop.integral);
            restart_before = dut.u_lock_detector.restart;
            last_cycle = dut.u_lock_detector.cycle == 16'd255;
            vote = dut.vote_up ? 1 : dut.vote_down ? -1 : 0;
            #1;
            steps.push_back(int'(17'(dut.u_cdr_loop.phase - phase_before - integral_before)));

            // the same window statistics from the votes the detector saw
            if (restart_before) begin
                window_votes = 0;
                window_balance = 0;
                window_longest = 0;
                run_length = 0;
            end else begin
                run_length = vote == 0 ? 0 : vote == run_sign ? run_length + 1 : 1;
                run_sign = vote;
                window_votes += vote != 0;
                window_balance += vote;
                if (run_length > window_longest) window_longest = run_length;
            end
            if (dut.u_lock_detector.window_done) begin
                if (first_window < 0) first_window = edge_index;
                windows_judged++;
                windows_locked += dut.u_lock_detector.locked;
                if (window_votes < vote_floor || window_balance > balance_ceiling || -window_balance > balance_ceiling)
                    windows_outside++;
                if (window_longest != expected_longest) windows_unplanned++;
                $display("window at cycle %0d: %0d votes, balance %0d, longest run %0d, locked %0d",
                         edge_index, window_votes, window_balance, window_longest, dut.u_lock_detector.locked);
            end
            if (!restart_before && last_cycle) begin
                window_votes = 0;
                window_balance = 0;
                window_longest = 0;
            end
            edge_index++;
        end
    end

    // runs of up and down votes of one length, split in two by a cycle without a vote if asked
    task automatic vote_plan(input int run, input bit split);
        plan.delete();
        for (int sign = 1; sign >= -1; sign -= 2) begin
            repeat (run / 2) plan.push_back(sign);
            if (split) plan.push_back(0);
            repeat (run - run / 2) plan.push_back(sign);
        end
        plan_index = 0;
        expected_longest = split ? run - run / 2 : run;
    endtask

    // constant up votes: 512 updates of 1/2 code from train_start, then 1/8 code, and the first lock
    // window judged 256 cycles after the last update of 1/2 code
    task automatic test_pull_in();
        int first_pull_in = -1, last_pull_in = -1, pull_ins = 0, normal = 0, other = 0;
        source = VOTES;
        plan = '{1};
        plan_index = 0;
        reset_release(0);
        write_register(REGISTER_CONTROL, TRAIN);
        recording = 1'b1;
        cycles(2 * 1400);
        recording = 1'b0;
        foreach (steps[i]) begin
            if (steps[i] == 1024) begin
                if (first_pull_in < 0) first_pull_in = i;
                last_pull_in = i;
                pull_ins++;
            end else if (steps[i] == 256) begin
                normal++;
                if (first_pull_in < 0) other++;
            end else if (steps[i] != 0 || first_pull_in >= 0) begin
                other++;
            end
        end
        $display("pull-in: %0d steps of 1/2 code from cycle %0d to %0d, then %0d of 1/8 code, %0d others, first window at cycle %0d",
                 pull_ins, first_pull_in, last_pull_in, normal, other, first_window);
        if (pull_ins != 512 || last_pull_in - first_pull_in != 511)
            fail($sformatf("%0d steps of 1/2 code over cycles %0d to %0d, not 512 in a row", pull_ins, first_pull_in, last_pull_in));
        if (first_pull_in > 3) fail($sformatf("pull-in began %0d cycles after recording started", first_pull_in));
        if (other != 0) fail($sformatf("%0d updates of neither 1/2 nor 1/8 code, or out of order", other));
        if (normal < 500) fail($sformatf("only %0d steps of 1/8 code after the pull-in", normal));
        if (first_window != last_pull_in + 256)
            fail($sformatf("first lock window judged at cycle %0d, not %0d", first_window, last_pull_in + 256));
    endtask

    // window verdicts for a repeated vote plan that meets the vote count and balance limits
    task automatic test_lock_rule(input int run, input bit split, input int run_limit, input int imbalance,
                                  input bit expect_locked);
        source = VOTES;
        vote_plan(run, split);
        balance_ceiling = imbalance;
        reset_release(0);
        if (run_limit >= 0) write_register(REGISTER_LOCK_RUN, run_limit);
        write_register(REGISTER_LOCK_LIMITS, (32'd64 << LOCK_LIMITS_VOTES_SHIFT) | (32'(imbalance) << LOCK_LIMITS_IMBALANCE_SHIFT));
        write_register(REGISTER_LOCK_TIMEOUT, 100000);
        write_register(REGISTER_DLEV_TIMEOUT, 100000);
        write_register(REGISTER_CONTROL, TRAIN);
        recording = 1'b1;
        while (windows_judged < 6) cycles(2);
        recording = 1'b0;
        if (windows_outside != 0) fail($sformatf("%0d windows outside the vote count or balance limit", windows_outside));
        if (windows_unplanned != 0) fail($sformatf("%0d windows without a longest run of %0d", windows_unplanned, expected_longest));
        if (expect_locked && windows_locked != windows_judged)
            fail($sformatf("%0d of %0d windows locked with runs of %0d", windows_locked, windows_judged, expected_longest));
        if (!expect_locked && windows_locked != 0)
            fail($sformatf("%0d of %0d windows locked with runs of %0d", windows_locked, windows_judged, expected_longest));
    endtask

    // a phase that keeps slipping never locks, so training ends in the lock time-out
    task automatic test_slip();
        logic [31:0] status;
        source = VOTES;
        vote_plan(64, 1'b0);
        reset_release(0);
        write_register(REGISTER_LOCK_TIMEOUT, 2000);
        recording = 1'b1;
        train(status);
        recording = 1'b0;
        $display("slip: status %h after %0d windows, %0d locked", status, windows_judged, windows_locked);
        if (!(status[STATUS_LOCK_TIMEOUT] && !status[STATUS_TRAINED] && !status[STATUS_DLEV_TIMEOUT])) fail($sformatf("no lock time-out, status %h", status));
        if (windows_locked != 0 || windows_judged < 4) fail($sformatf("%0d of %0d windows locked", windows_locked, windows_judged));
        if (windows_outside != 0) fail($sformatf("%0d windows outside the vote count or balance limit", windows_outside));
    endtask

    // bound on simulated time, far beyond the longest case
    initial begin
        #400_000_000;
        fail("simulated time ran out");
        $display("done %s failures = %0d", test_case, failures);
        $finish;
    end

    initial begin
        if (!$value$plusargs("case=%s", test_case)) test_case = "none";
        if (test_case == "prbs7_even") test_prbs(1'b0, 0);
        else if (test_case == "prbs7_odd") test_prbs(1'b0, 1);
        else if (test_case == "prbs31_even") test_prbs(1'b1, 0);
        else if (test_case == "prbs31_odd") test_prbs(1'b1, 1);
        else if (test_case == "registers") test_registers();
        else if (test_case == "scan") test_scan();
        else if (test_case == "cdr_early") test_cdr_sign(-12.0);
        else if (test_case == "cdr_late") test_cdr_sign(12.0);
        else if (test_case == "seams_early") test_seams(6'd8, 1'b1);
        else if (test_case == "seams_late") test_seams(6'd32, 1'b0);
        else if (test_case == "latency_even") test_latency(0);
        else if (test_case == "latency_odd") test_latency(1);
        else if (test_case == "train_good") test_training(SLICE, 20.0, 3.0, "trained");
        else if (test_case == "train_zeros") test_training(ZEROS, 20.0, 3.0, "lock_timeout");
        else if (test_case == "train_ones") test_training(ONES, 20.0, 3.0, "lock_timeout");
        else if (test_case == "check_rail") test_refusal("rail");
        else if (test_case == "check_zeros") test_refusal("zeros");
        else if (test_case == "check_ones") test_refusal("ones");
        else if (test_case == "train_closed") test_training(SLICE, 4.0, 4.0, "dlev_timeout");
        else if (test_case == "tracking_later") test_tracking(0.307, 1'b0);
        else if (test_case == "tracking_earlier") test_tracking(-0.307, 1'b0);
        else if (test_case == "tracking_fast_later") test_tracking(0.9, 1'b1);
        else if (test_case == "tracking_fast_earlier") test_tracking(-0.9, 1'b1);
        else if (test_case == "clamp_later") test_clamp(1.2);
        else if (test_case == "clamp_earlier") test_clamp(-1.2);
        else if (test_case == "pull_in") test_pull_in();
        else if (test_case == "lock_short_runs") test_lock_rule(8, 1'b0, -1, 32, 1'b1);
        else if (test_case == "lock_run_at_limit") test_lock_rule(32, 1'b0, -1, 32, 1'b1);
        else if (test_case == "lock_run_over_limit") test_lock_rule(33, 1'b0, -1, 64, 1'b0);
        else if (test_case == "lock_run_raised") test_lock_rule(64, 1'b0, 64, 32, 1'b1);
        else if (test_case == "lock_run_lowered") test_lock_rule(64, 1'b0, 63, 32, 1'b0);
        else if (test_case == "lock_run_no_vote") test_lock_rule(48, 1'b1, -1, 64, 1'b1);
        else if (test_case == "lock_slip") test_slip();
        else fail("unknown case");
        $display("done %s failures = %0d", test_case, failures);
        $finish;
    end

endmodule
