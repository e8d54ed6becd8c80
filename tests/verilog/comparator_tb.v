// Comparator model testbench
`timescale 1ns / 1ps

module comparator_tb;
    // The expected delays come from the caller (iverilog -P), so this file holds no measured figure.
    parameter real RISE_NS = 0.0;
    parameter real FALL_NS = 0.0;

    // one step of the time precision either side of an edge
    localparam real STEP_NS = 0.001;

    // the model's narrowest pulse
    localparam real LEAST_WIDTH_NS = 1.0;
    localparam real VCM = 1.2;
    localparam real OVERDRIVE = 0.01;
    localparam real FAR = 0.1;

    reg vdd = 1'b1;
    reg vss = 1'b0;
    reg ibias = 1'b1;
    real inp = VCM - FAR;
    real inn = VCM;
    wire out;
    integer checks = 0;
    integer failures = 0;

    // Connect by position, so that a model with its ports in another order fails.
    comparator dut (vdd, vss, inp, inn, ibias, out);

    task expect_out(input expected, input [8*48-1:0] what);
        begin
            checks = checks + 1;
            if (out !== expected) begin
                failures = failures + 1;
                $display("FAIL: %0s: out is %b at %0.3f ns, expected %b", what, out, $realtime, expected);
            end else begin
                $display("ok: %0s: out is %b at %0.3f ns", what, out, $realtime);
            end
        end
    endtask

    task settle;
        #(RISE_NS + FALL_NS + 1.0);
    endtask

    // Send a pulse of the given width and check both edges of out. Its trailing edge comes after its own delay,
    // but never sooner than LEAST_WIDTH_NS after the leading one.
    task pulse(input real level, input real width, input [8*48-1:0] what);
        real leading_delay, trailing_delay, leading_at, trailing_at, sent;
        reg resting;
        begin
            resting = out;
            leading_delay = resting ? FALL_NS : RISE_NS;
            trailing_delay = resting ? RISE_NS : FALL_NS;
            sent = $realtime;
            leading_at = leading_delay;
            trailing_at = width + trailing_delay;
            if (trailing_at < leading_at + LEAST_WIDTH_NS)
                trailing_at = leading_at + LEAST_WIDTH_NS;
            $display("%0s: %0.3f ns wide, out expected to change at %0.3f and %0.3f ns", what, width, leading_at,
                trailing_at);

            // apply the pulse
            inp = level;
            #(width) inp = resting ? VCM + FAR : VCM - FAR;

            // check the edges of out
            #(sent + leading_at - STEP_NS - $realtime) expect_out(resting, "just before the leading edge");
            #(2.0 * STEP_NS) expect_out(!resting, "just after the leading edge");
            #(sent + trailing_at - STEP_NS - $realtime) expect_out(!resting, "just before the trailing edge");
            #(2.0 * STEP_NS) expect_out(resting, "just after the trailing edge");
        end
    endtask

    initial begin
        if (RISE_NS <= 0.0 || FALL_NS <= 0.0)
            $fatal(1, "FAIL: pass RISE_NS and FALL_NS with iverilog -P");
        $display("expecting a rise of %0.3f ns and a fall of %0.3f ns", RISE_NS, FALL_NS);

        // start with inp far below inn
        settle;
        expect_out(1'b0, "inp far below inn");

        // step inp just above inn
        inp = VCM + OVERDRIVE;
        #(RISE_NS - STEP_NS) expect_out(1'b0, "just before the rise");
        #(2.0 * STEP_NS) expect_out(1'b1, "just after the rise");

        // step from far above to just below
        inp = VCM + FAR;
        settle;
        expect_out(1'b1, "inp far above inn");
        inp = VCM - OVERDRIVE;
        #(FALL_NS - STEP_NS) expect_out(1'b1, "just before the fall");
        #(2.0 * STEP_NS) expect_out(1'b0, "just after the fall");

        // pass a short positive pulse
        inp = VCM - FAR;
        settle;
        pulse(VCM + OVERDRIVE, 0.5 * (RISE_NS < FALL_NS ? RISE_NS : FALL_NS), "positive pulse");
        settle;
        expect_out(1'b0, "after the positive pulse");

        // pass a short negative pulse
        inp = VCM + FAR;
        settle;
        pulse(VCM - OVERDRIVE, 0.5 * (RISE_NS < FALL_NS ? RISE_NS : FALL_NS), "negative pulse");
        settle;
        expect_out(1'b1, "after the negative pulse");

        // pass a pulse no wider than the time step
        pulse(VCM - OVERDRIVE, STEP_NS, "negative pulse of one step");
        settle;
        inp = VCM - OVERDRIVE;
        settle;

        // lose each supply in turn
        vdd = 1'b0;
        #STEP_NS expect_out(1'bx, "vdd at 0");
        vdd = 1'b1;
        #(FALL_NS - STEP_NS) expect_out(1'bx, "just before the fall after power");
        #(2.0 * STEP_NS) expect_out(1'b0, "just after the fall after power");
        settle;
        expect_out(1'b0, "vdd back at 1");
        vss = 1'b1;
        #STEP_NS expect_out(1'bx, "vss at 1");
        vss = 1'b0;
        ibias = 1'bz;
        #STEP_NS expect_out(1'bx, "ibias floating");
        ibias = 1'b1;
        settle;
        expect_out(1'b0, "supplies and bias restored");

        // make an input unknown
        inn = $bitstoreal(64'h7FF8000000000000);
        #STEP_NS expect_out(1'bx, "inn unknown (NaN)");
        inn = VCM;
        settle;
        expect_out(1'b0, "inn known again");

        // make the inputs equal
        inp = VCM;
        #((RISE_NS < FALL_NS ? RISE_NS : FALL_NS) + STEP_NS) expect_out(1'bx, "inputs equal");

        if (failures != 0)
            $fatal(1, "FAIL: %0d of %0d checks failed", failures, checks);
        $display("PASS: %0d checks", checks);
        $finish;
    end
endmodule
