// Self-checking bench of rovstep_ctrl: three macros on one daisy chain against a reference model.
module rovstep_ctrl_tb;

  localparam int Macros = 3;
  localparam int RandomFrames = 300;
  localparam int ChainLoads = 24;
  localparam int WindowRepeats = 8;
  localparam int ModeSteps = 96;
  localparam int PowerdownRepeats = 6;
  localparam int ShownMismatches = 20;
  localparam int SclkLimit = 20000;
  localparam integer Seed = 20250;

  // sections, in the order they run
  localparam int Reset = 0;
  localparam int Random = 1;
  localparam int Chain = 2;
  localparam int Window = 3;
  localparam int MidFrame = 4;
  localparam int Mode = 5;
  localparam int Powerdown = 6;
  localparam int Sections = 7;

  // output signals compared at each check
  localparam int SignalPd = 4;
  localparam int SignalSdo = 5;

  // chain pins
  logic sclk, sdi, le, rst_n;
  logic [Macros-1:0] mode, pd;
  logic [Macros-1:0][3:0] pins;
  wire [Macros-1:0] sdo, bank_pd;
  wire [Macros-1:0][3:0] bank_code;
  wire [Macros-1:0] chain_sdi = {sdo[Macros-2:0], sdi};

  for (genvar m = 0; m < Macros; m++) begin : macro
    rovstep_ctrl dut (
        .sclk,
        .sdi(chain_sdi[m]),
        .le,
        .sdo(sdo[m]),
        .rst_n,
        .mode(mode[m]),
        .d0(pins[m][0]),
        .d1(pins[m][1]),
        .d2(pins[m][2]),
        .d3(pins[m][3]),
        .pd(pd[m]),
        .bank_d0(bank_code[m][0]),
        .bank_d1(bank_code[m][1]),
        .bank_d2(bank_code[m][2]),
        .bank_d3(bank_code[m][3]),
        .bank_pd(bank_pd[m])
    );
  end

  // reference model, one per macro
  // The model holds the last eight bits each macro received, the first of them in bit 7,
  // and is stepped by the stimulus below, never by the design's own signals. Its state
  // is unknown until the first reset, and a check skips any value the model doesn't know.
  logic [Macros-1:0][7:0] model_received;
  logic [Macros-1:0] model_sdo;
  logic [Macros-1:0][3:0] model_code;
  logic [Macros-1:0] model_pd;

  task automatic model_reset();
    for (int m = 0; m < Macros; m++) begin
      model_received[m] = 8'h00;
      model_sdo[m] = 1'b0;
      model_code[m] = 4'h0;
      model_pd[m] = 1'b1;
    end
  endtask

  task automatic model_rising_sclk();
    logic [Macros-1:0] arriving;
    logic [7:0] received;
    if (rst_n !== 1'b1) return;
    arriving = {model_sdo[Macros-2:0], sdi};
    for (int m = 0; m < Macros; m++) begin
      received = model_received[m];
      model_received[m] = {received[6:0], arriving[m]};
    end
  endtask

  // each macro passes on the oldest bit it holds, a frame after it came in
  task automatic model_falling_sclk();
    logic [7:0] received;
    if (rst_n !== 1'b1) return;
    for (int m = 0; m < Macros; m++) begin
      received = model_received[m];
      model_sdo[m] = received[7];
    end
  endtask

  // frame layout: d3 d2 d1 d0, power-down, three reserved bits
  task automatic model_rising_le();
    logic [7:0] received;
    if (rst_n !== 1'b1) return;
    for (int m = 0; m < Macros; m++) begin
      received = model_received[m];
      model_code[m] = received[7:4];
      model_pd[m] = received[3];
    end
  endtask

  function automatic logic [3:0] expected_code(int m);
    if (mode[m]) return model_code[m];
    return pins[m];
  endfunction

  function automatic logic expected_pd(int m);
    if (pd[m]) return 1'b1;
    if (mode[m]) return model_pd[m];
    return 1'b0;
  endfunction

  // counts
  int checks[Sections];
  int failures[Sections];
  int unknown_before_reset;
  int unknown_after_reset;
  int random_frames;
  int sclk_cycles;
  int le_pulses;
  int shown;
  int section;
  bit reset_seen;
  bit finished;
  integer seed;

  function automatic string section_name(int s);
    case (s)
      Reset: return "reset";
      Random: return "random";
      Chain: return "chain";
      Window: return "window";
      MidFrame: return "mid_frame";
      Mode: return "mode";
      default: return "pd";
    endcase
  endfunction

  function automatic string signal_name(int signal);
    if (signal < SignalPd) return $sformatf("bank_d%0d", signal);
    if (signal == SignalPd) return "bank_pd";
    return "sdo";
  endfunction

  function automatic bit known(logic value);
    return value === 1'b0 || value === 1'b1;
  endfunction

  task automatic compare(string point, int m, int signal, logic got, logic want);
    if (!known(want)) return;
    checks[section]++;
    if (reset_seen && !known(got)) unknown_after_reset++;
    if (got !== want) begin
      failures[section]++;
      if (shown < ShownMismatches)
        $display("mismatch at %0t in %s, %s: macro %0d %s is %b, model %b", $time,
                 section_name(section), point, m, signal_name(signal), got, want);
      shown++;
    end
  endtask

  task automatic check(string point);
    logic [3:0] got, want;
    for (int m = 0; m < Macros; m++) begin
      got = bank_code[m];
      want = expected_code(m);
      for (int b = 0; b < 4; b++) compare(point, m, b, got[b], want[b]);
      compare(point, m, SignalPd, bank_pd[m], expected_pd(m));
      compare(point, m, SignalSdo, sdo[m], model_sdo[m]);
    end
  endtask

  // The frame a macro was meant to get, read straight from its outputs. Only for a macro in
  // latched mode with its pd pin low; this does not go through the model.
  task automatic expect_frame(string point, int m, logic [7:0] frame);
    logic [3:0] got;
    got = bank_code[m];
    for (int b = 0; b < 4; b++) compare(point, m, b, got[b], frame[4+b]);
    compare(point, m, SignalPd, bank_pd[m], frame[3]);
  endtask

  // stimulus steps
  // Every step drives its pins, steps the model, lets the design settle for one time unit
  // and checks every output of every macro, so two edges share a time step only where a
  // test places them together on purpose.
  task automatic settle(string point);
    #1 check(point);
  endtask

  task automatic sclk_rise();
    sclk = 1'b1;
    model_rising_sclk();
    settle("rising sclk");
  endtask

  task automatic sclk_fall();
    sclk = 1'b0;
    model_falling_sclk();
    settle("falling sclk");
  endtask

  task automatic le_rise();
    le = 1'b1;
    model_rising_le();
    settle("rising le");
  endtask

  task automatic le_fall();
    le = 1'b0;
    settle("falling le");
  endtask

  task automatic set_sdi(logic value);
    sdi = value;
    settle("sdi");
  endtask

  task automatic reset_assert();
    rst_n = 1'b0;
    reset_seen = 1'b1;
    model_reset();
    settle("rst_n low");
  endtask

  task automatic reset_release();
    rst_n = 1'b1;
    settle("rst_n high");
  endtask

  task automatic shift_bit(logic value);
    set_sdi(value);
    sclk_rise();
    sclk_fall();
  endtask

  // bits first down to last of a frame, most significant first
  task automatic shift_bits(logic [7:0] frame, int first, int last);
    for (int b = first; b >= last; b--) shift_bit(frame[b]);
  endtask

  task automatic shift_frame(logic [7:0] frame);
    shift_bits(frame, 7, 0);
  endtask

  task automatic pulse_le();
    le_rise();
    le_fall();
  endtask

  task automatic set_macro(int m, logic latched, logic power_down, logic [3:0] code);
    mode[m] = latched;
    pd[m] = power_down;
    pins[m] = code;
  endtask

  function automatic logic [7:0] random_frame();
    return 8'($random(seed));
  endfunction

  function automatic logic [3:0] random_code();
    return 4'($random(seed));
  endfunction

  // one frame per macro in one long shift, the last macro's first
  task automatic load_chain(logic [Macros-1:0][7:0] chain);
    for (int m = Macros - 1; m >= 0; m--) shift_frame(chain[m]);
    pulse_le();
  endtask

  // watchdog by count
  always @(posedge sclk) begin
    sclk_cycles++;
    if (sclk_cycles > SclkLimit) begin
      $display("BENCH FAIL: simulation did not finish, more than %0d sclk cycles", SclkLimit);
      $finish(0);
    end
  end

  always @(posedge le) le_pulses++;

  final if (!finished) $display("BENCH FAIL: simulation did not finish");

  initial begin
    logic [Macros-1:0][7:0] chain;
    logic [7:0] sent[$];
    logic [7:0] frame, next;
    logic [3:0] outputs;
    int total_checks, total_failures;

    seed = Seed;

    // power-up reset
    // Every register starts unknown. We hold sclk and le still and sdi unknown throughout,
    // so only rst_n can bring the design to a known state.
    section = Reset;
    sclk = 1'b0;
    le = 1'b0;
    sdi = 1'bx;
    rst_n = 1'b1;
    for (int m = 0; m < Macros; m++) set_macro(m, 1'b1, 1'b0, random_code());
    #1;
    for (int m = 0; m < Macros; m++) begin
      outputs = bank_code[m];
      for (int b = 0; b < 4; b++) unknown_before_reset += !known(outputs[b]);
      unknown_before_reset += !known(bank_pd[m]) + !known(sdo[m]);
    end

    // pd and the parallel pins before any reset
    for (int latched = 0; latched < 2; latched++) begin
      for (int m = 0; m < Macros; m++) set_macro(m, latched, 1'b1, random_code());
      settle("power-up, pd high");
      for (int m = 0; m < Macros; m++) set_macro(m, latched, 1'b0, random_code());
      settle("power-up, pd low");
    end

    reset_assert();
    for (int held = 1; held >= 0; held--) begin
      for (int latched = 0; latched < 2; latched++) begin
        for (int power_down = 0; power_down < 2; power_down++) begin
          for (int code = 0; code < 16; code++) begin
            for (int m = 0; m < Macros; m++) set_macro(m, latched, power_down, 4'(code + 5 * m));
            settle(held ? "rst_n held low" : "after reset");
          end
        end
      end
      if (held) reset_release();
    end

    // random frames
    section = Random;
    sdi = 1'b0;
    for (int m = 0; m < Macros; m++) set_macro(m, 1'b1, 1'b0, random_code());
    settle("latched mode");
    for (int n = 0; n < RandomFrames; n++) begin
      frame = random_frame();
      for (int m = 0; m < Macros; m++) pins[m] = random_code();
      settle("parallel pins");
      shift_frame(frame);
      pulse_le();
      sent.push_front(frame);
      random_frames++;
      for (int m = 0; m < Macros && m < sent.size(); m++) expect_frame("random frame", m, sent[m]);
    end

    // chain of three
    section = Chain;
    chain = {8'hf0, 8'h08, 8'h58};
    load_chain(chain);
    for (int m = 0; m < Macros; m++) expect_frame("chain", m, chain[m]);
    for (int n = 0; n < ChainLoads; n++) begin
      for (int m = 0; m < Macros; m++) chain[m] = random_frame();
      load_chain(chain);
      for (int m = 0; m < Macros; m++) expect_frame("chain", m, chain[m]);
    end

    // le around the edges
    section = Window;
    for (int n = 0; n < WindowRepeats; n++) begin
      // just after the last rising sclk, short pulse
      frame = random_frame();
      shift_bits(frame, 7, 1);
      set_sdi(frame[0]);
      sclk_rise();
      pulse_le();
      sclk_fall();
      expect_frame("le after the last rising sclk", 0, frame);

      // just after the last rising sclk, held high over the whole next frame
      frame = random_frame();
      next = random_frame();
      shift_bits(frame, 7, 1);
      set_sdi(frame[0]);
      sclk_rise();
      le_rise();
      sclk_fall();
      shift_frame(next);
      expect_frame("le held high", 0, frame);
      le_fall();
      expect_frame("le held high", 0, frame);

      // with the falling sclk; the frame does not move on that edge, so this is no race
      frame = random_frame();
      shift_bits(frame, 7, 1);
      set_sdi(frame[0]);
      sclk_rise();
      sclk = 1'b0;
      le = 1'b1;
      model_falling_sclk();
      model_rising_le();
      settle("falling sclk with rising le");
      le_fall();
      expect_frame("le with the falling sclk", 0, frame);

      // just before the next rising sclk, short pulse
      frame = random_frame();
      next = random_frame();
      shift_frame(frame);
      set_sdi(next[7]);
      pulse_le();
      sclk_rise();
      sclk_fall();
      expect_frame("le before the next rising sclk", 0, frame);
      shift_bits(next, 6, 0);
      expect_frame("le before the next rising sclk", 0, frame);
      pulse_le();
      expect_frame("le before the next rising sclk", 0, next);

      // just before the next rising sclk, falling after it
      frame = random_frame();
      next = random_frame();
      shift_frame(frame);
      set_sdi(next[7]);
      le_rise();
      sclk_rise();
      le_fall();
      sclk_fall();
      expect_frame("le across the next rising sclk", 0, frame);
      shift_bits(next, 6, 0);
      pulse_le();
      expect_frame("le across the next rising sclk", 0, next);

      // just before the next rising sclk, held high over the whole next frame
      frame = random_frame();
      next = random_frame();
      shift_frame(frame);
      set_sdi(next[7]);
      le_rise();
      sclk_rise();
      sclk_fall();
      shift_bits(next, 6, 0);
      expect_frame("le held high", 0, frame);
      le_fall();
      expect_frame("le held high", 0, frame);
      pulse_le();
      expect_frame("le held high", 0, next);

      // sclk stopped, long pulse with the parallel pins moving
      frame = random_frame();
      shift_frame(frame);
      le_rise();
      for (int step = 0; step < 4; step++) begin
        for (int m = 0; m < Macros; m++) pins[m] = random_code();
        settle("le held high, pins moving");
      end
      le_fall();
      expect_frame("long pulse", 0, frame);
    end

    // reset in the middle of a frame, with sclk low or high, clocked or still while held
    section = MidFrame;
    for (int clocked = 0; clocked < 2; clocked++) begin
      for (int high = 0; high < 2; high++) begin
        for (int bits = 0; bits < 8; bits++) begin
          for (int m = 0; m < Macros; m++) chain[m] = {random_code(), 1'b0, 3'($random(seed))};
          load_chain(chain);
          for (int m = 0; m < Macros; m++) expect_frame("before reset", m, chain[m]);
          frame = random_frame();
          shift_bits(frame, 7, 8 - bits);
          if (high) begin
            set_sdi(frame[7-bits]);
            sclk_rise();
          end
          reset_assert();
          for (int m = 0; m < Macros; m++) expect_frame("reset, safe state at once", m, 8'h08);

          // sclk and le do nothing while rst_n is low
          if (clocked) begin
            shift_bit(1'b1);
            shift_bit(1'b0);
            pulse_le();
            if (high) sclk = 1'b1;
            settle("rst_n held low");
          end
          reset_release();
          for (int m = 0; m < Macros; m++) expect_frame("after reset", m, 8'h08);
          if (high) sclk_fall();

          frame = random_frame();
          shift_frame(frame);
          pulse_le();
          expect_frame("first frame after reset", 0, frame);
        end
      end
    end

    // mode changes with the parallel pins moving
    section = Mode;
    for (int m = 0; m < Macros; m++) chain[m] = {random_code(), 1'b0, 3'b000};
    load_chain(chain);
    for (int step = 0; step < ModeSteps; step++) begin
      for (int m = 0; m < Macros; m++) begin
        case (4'($random(seed)) % 3)
          0: mode[m] = !mode[m];
          1: pins[m] = random_code();
          default: begin
            mode[m] = !mode[m];
            pins[m] = random_code();
          end
        endcase
      end
      settle("mode and pins");
      for (int m = 0; m < Macros; m++) pins[m] = random_code();
      settle("pins");
    end

    // the latch loads in parallel mode and shows on the way back
    for (int n = 0; n < 4; n++) begin
      for (int m = 0; m < Macros; m++) set_macro(m, 1'b0, 1'b0, random_code());
      settle("parallel mode");
      for (int m = 0; m < Macros; m++) chain[m] = {random_code(), n[0], 3'b000};
      load_chain(chain);
      for (int m = 0; m < Macros; m++) mode[m] = 1'b1;
      settle("latched mode");
      for (int m = 0; m < Macros; m++) expect_frame("loaded in parallel mode", m, chain[m]);
    end

    // the pd pin in both modes
    section = Powerdown;
    for (int n = 0; n < PowerdownRepeats; n++) begin
      for (int latched = 0; latched < 2; latched++) begin
        for (int m = 0; m < Macros; m++) chain[m] = {random_code(), n[0], 3'b000};
        load_chain(chain);
        for (int m = 0; m < Macros; m++) set_macro(m, latched, 1'b1, random_code());
        settle("pd high");
        for (int step = 0; step < 4; step++) begin
          for (int m = 0; m < Macros; m++) pins[m] = random_code();
          settle("pd high, pins moving");
        end
        for (int m = 0; m < Macros; m++) chain[m] = {random_code(), !n[0], 3'b000};
        load_chain(chain);
        mode = ~mode;
        settle("pd high, mode changed");
        mode = ~mode;
        settle("pd high, mode back");

        // one macro at a time leaves power-down
        for (int m = 0; m < Macros; m++) begin
          pd[m] = 1'b0;
          settle("pd low");
        end
        if (latched)
          for (int m = 0; m < Macros; m++) expect_frame("pd low", m, chain[m]);
      end
    end

    // figures
    foreach (checks[s]) begin
      $display("%s_checks = %0d", section_name(s), checks[s]);
      $display("%s_failures = %0d", section_name(s), failures[s]);
      total_checks += checks[s];
      total_failures += failures[s];
    end
    $display("random_frames = %0d", random_frames);
    $display("sclk_cycles = %0d", sclk_cycles);
    $display("le_pulses = %0d", le_pulses);
    $display("checks = %0d", total_checks);
    $display("failures = %0d", total_failures);
    $display("unknown_before_reset = %0d", unknown_before_reset);
    $display("unknown_after_reset = %0d", unknown_after_reset);
    if (total_checks > 0 && total_failures == 0 && unknown_after_reset == 0) $display("BENCH PASS");
    else $display("BENCH FAIL");
    finished = 1'b1;
    $finish(0);
  end

endmodule
