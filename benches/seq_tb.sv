// seq_tb: self-checking bench and reset test of the wake-up sequencer (bench seq_sim).
// Compiled against either view of `seq` (rtl/seq.sv, or build/seq/seq_syn.v on the kit's cell
// functions); scripts/seq_sim.py builds and runs both and prints the figures.
//
// Reference model, from the sequencer's specification (rtl/seq.sv's header): EN low resets at once
// (RST = 1, VALID = 0); EN passes a two-flop synchroniser; from the cycle the synchroniser releases,
// RST stays high for 8 CLK cycles and VALID rises at cycle 16 and holds; the count then stops. So,
// counting the CLK rising edges that find EN high since EN last rose (n): RST falls on edge
// SYNC + RST_CYCLES = 10, VALID rises on edge SYNC + VALID_CYCLE = 18, and nothing moves after it.
// The model is kept by the stimulus itself, which owns every CLK and EN edge: no edge of EN is ever
// placed on a CLK rising edge (a zero-delay simulation cannot say which side a flip-flop takes),
// only 1 ps to either side.
//
// Checks: RST and VALID against the model twice a cycle (a quarter period after each CLK edge),
// 1 ps after every EN edge (the reset is asynchronous: no clock edge is waited for), and once a
// period while the clock is held. Past VALID the 3-bit counter (`low`, the header's cycle counter,
// the one internal net probed; Yosys keeps its name in the netlist) must not change: the count stops.
// Figures: failures (known output against the model, or a counter that moves past VALID) and
// unknown_outputs (an X or Z on RST or VALID at any sample from the first EN fall on). Before that
// first reset the state is the power-up one and nothing is judged.
`timescale 1ps/1ps
module seq_tb;
    localparam int T = 390625;          // CLK period in ps: 2.56 MHz
    localparam int H = T / 2;           // rising edge at 0, falling edge at H
    localparam int Q1 = T / 4;          // check a quarter period after the rising edge
    localparam int Q3 = H + T / 4;      // and a quarter period after the falling edge
    localparam int SYNC = 2, RST_CYCLES = 8, VALID_CYCLE = 16;
    localparam int N_RST = SYNC + RST_CYCLES;     // rising edge on which RST falls
    localparam int N_VALID = SYNC + VALID_CYCLE;  // rising edge on which VALID rises
    localparam int MAX_REPORT = 20;

    logic CLK = 1'b0, EN = 1'b1;
    wire  RST, VALID;

    seq dut (.CLK(CLK), .EN(EN), .RST(RST), .VALID(VALID));

    // Model state: rising edges with EN high since EN last fell, saturating where the count stops.
    int n = 0;
    bit armed = 0;                      // set at the first EN fall: from then on every sample counts
    int checks = 0, failures = 0, unknown_outputs = 0, reported = 0;
    logic [2:0] low_at_valid;
    bit low_held = 0;                   // low_at_valid holds the counter seen at a VALID sample
    string phase = "power-up";

    function automatic bit known(input logic v); return v === 1'b0 || v === 1'b1; endfunction
    function automatic logic exp_rst();   return !(EN && n >= N_RST); endfunction
    function automatic logic exp_valid(); return EN && n >= N_VALID; endfunction

    task automatic report(input string what);
        if (reported < MAX_REPORT)
            $display("seq_tb: FAIL at %0t ps [%s] edge %0d, EN %b, RST %b, VALID %b (model RST %b, VALID %b): %s",
                     $time, phase, n, EN, RST, VALID, exp_rst(), exp_valid(), what);
        reported++;
    endtask

    task automatic check();
        if (!armed) return;
        checks++;
        if (!known(RST) || !known(VALID)) begin
            unknown_outputs++;
            report("unknown output");
        end else if (RST !== exp_rst() || VALID !== exp_valid()) begin
            failures++;
            report("output differs from the model");
        end
        // The count stops at VALID: the counter must not move between samples past it.
        if (EN && n >= N_VALID) begin
            if (low_held && dut.low !== low_at_valid) begin
                failures++;
                report($sformatf("counter moved past VALID (%b to %b)", low_at_valid, dut.low));
            end
            low_at_valid = dut.low;
            low_held = 1;
        end else
            low_held = 0;
    endtask

    task automatic set_en(input logic v);
        EN = v;
        if (!v) begin
            n = 0;
            armed = 1;
        end
    endtask

    // One CLK period from its rising edge. EN moves to en_val at en_at ps into the period, and then
    // to en2_val at en2_at, each only when given (>= 0); an EN edge never falls on a CLK edge, a
    // check or the other EN edge, and each is checked 1 ps after.
    task automatic cycle(input int en_at = -1, input logic en_val = 1'b0,
                         input int en2_at = -1, input logic en2_val = 1'b0);
        int t = 0;
        int at[5];
        int kind[5];            // 0: check, 1: CLK falls, 2: first EN edge, 3: second EN edge
        int m = 3;
        at[0] = Q1; kind[0] = 0;
        at[1] = H;  kind[1] = 1;
        at[2] = Q3; kind[2] = 0;
        if (en_at >= 0)  begin at[m] = en_at;  kind[m] = 2; m++; end
        if (en2_at >= 0) begin at[m] = en2_at; kind[m] = 3; m++; end
        for (int i = 0; i < m; i++) begin
            if (at[i] <= 0 || at[i] >= T) $fatal(1, "seq_tb: an event on CLK's rising edge");
            for (int j = 0; j < i; j++)
                if (at[i] >= at[j] - 1 && at[i] <= at[j] + 1 && (kind[i] >= 2 || kind[j] >= 2))
                    $fatal(1, "seq_tb: an EN edge within 1 ps of another event");
        end
        for (int i = 1; i < m; i++)     // insertion sort by time
            for (int j = i; j > 0 && at[j] < at[j - 1]; j--) begin
                int a = at[j], k = kind[j];
                at[j] = at[j - 1]; kind[j] = kind[j - 1];
                at[j - 1] = a; kind[j - 1] = k;
            end
        CLK = 1'b1;
        if (EN && n < N_VALID) n++;
        for (int i = 0; i < m; i++) begin
            #(at[i] - t);
            t = at[i];
            case (kind[i])
                0: check();
                1: CLK = 1'b0;
                default: begin
                    set_en(kind[i] == 2 ? en_val : en2_val);
                    #1 check();
                    t++;
                end
            endcase
        end
        #(T - t);
    endtask

    task automatic cycles(input int k);
        repeat (k) cycle();
    endtask

    // The clock held at level for k periods, one check a period; EN moves to en_val at en_at ps
    // (0 < en_at < T) into the first period when en_at >= 0.
    task automatic held(input logic level, input int k, input int en_at = -1, input logic en_val = 1'b0);
        CLK = level;
        if (level && EN && n < N_VALID) n++;    // held high: the step up is a rising edge
        for (int i = 0; i < k; i++) begin
            if (i == 0 && en_at > 0) begin
                #(en_at) set_en(en_val);
                #1 check();
                #(T - en_at - 1);
            end else begin
                #(H) check();
                #(T - H);
            end
        end
        if (level) begin        // back to the idle low level, off any EN edge
            CLK = 1'b0;
            #(H) check();
            #(T - H);
        end
    endtask

    // EN rises at rise_at ps into a period and the clock runs until the model's count reaches
    // stop_n; EN then falls at fall_at ps into the next period (async reset) and the clock runs on.
    task automatic wake_and_drop(input string name, input int rise_at, input int stop_n, input int fall_at);
        phase = name;
        cycle(rise_at, 1'b1);
        while (n < stop_n) cycle();
        cycle(fall_at, 1'b0);
        cycles(3);
    endtask

    initial begin
        string view;
        if (!$value$plusargs("view=%s", view)) view = "unnamed";

        // Power-up: EN high, the state unknown; nothing is judged until EN first falls.
        cycles(3);

        phase = "first reset, clock running";
        cycle(H / 3, 1'b0);
        cycles(20);

        phase = "wake, long run past VALID";
        cycle(T * 37 / 100, 1'b1);
        cycles(N_VALID + 300);

        phase = "EN falls mid-run";
        cycle(T * 6 / 10, 1'b0);
        cycles(5);

        // EN rising at several phases of CLK, near both edges, each then dropped mid-count.
        wake_and_drop("rise 1 ps after the rising edge, drop before RST falls", 1, 5, T / 10);
        wake_and_drop("rise 1 ps before the rising edge, drop after RST falls", T - 1, N_RST + 3, T * 8 / 10);
        wake_and_drop("rise 2 ps before the falling edge, drop 1 ps after RST's edge", H - 2, N_RST - 1, 1);
        wake_and_drop("rise 2 ps after the falling edge, drop 1 ps before RST's edge", H + 2, N_RST - 2, T - 1);
        wake_and_drop("rise at 0.1 T, drop 1 ps before VALID's edge", T / 10, N_VALID - 2, T - 1);
        wake_and_drop("rise at 0.8 T, drop 1 ps after VALID's edge", T * 8 / 10, N_VALID - 1, 1);
        wake_and_drop("rise at 0.6 T, drop a cycle past VALID", T * 6 / 10, N_VALID, T / 3);

        // EN pulses shorter than the synchroniser: RST stays high and VALID low throughout.
        phase = "pulse inside one period, no rising edge";
        cycle(T / 10, 1'b1, T * 4 / 10, 1'b0);
        cycles(3);
        phase = "pulse of 0.6 T over one rising edge";
        cycle(T * 6 / 10, 1'b1);
        cycle(T * 2 / 10, 1'b0);
        cycles(3);
        phase = "pulse of 0.5 T from 1 ps before a rising edge";
        cycle(T - 1, 1'b1);
        cycle(H + 2, 1'b0);
        cycles(3);
        phase = "pulse over two rising edges";
        cycle(T * 7 / 10, 1'b1);
        cycle();
        cycle(T * 3 / 10, 1'b0);
        cycles(3);

        // Clock held while EN is low: nothing moves; EN rising with the clock held starts nothing
        // until the clock runs, and the count then starts from the first rising edge.
        phase = "clock held low, EN low";
        held(1'b0, 10);
        phase = "clock held high, EN low, EN rises";
        held(1'b1, 6, T / 2, 1'b1);
        phase = "clock back after a held rise";
        cycles(N_VALID + 20);
        phase = "EN falls with the clock held high";
        held(1'b1, 4, T / 4 + 7, 1'b0);
        phase = "clock back, EN low";
        cycles(5);
        phase = "clock held low, EN rises and falls";
        held(1'b0, 1, T / 3, 1'b1);
        held(1'b0, 1, T / 3, 1'b0);
        cycles(3);

        phase = "final wake";
        cycle(T * 45 / 100, 1'b1);
        cycles(N_VALID + 40);

        $display("seq_tb: view=%s checks=%0d failures=%0d unknown_outputs=%0d",
                 view, checks, failures, unknown_outputs);
        $finish;
    end
endmodule
