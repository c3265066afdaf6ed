// Self-checking bench of the droop alarm logic
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <deque>
#include <random>
#include <string>
#include <vector>

#include "Vnt_logic.h"
#include "verilated.h"

// Cycle reference, written from the specification's rules
struct Reference {
  static constexpr int wait_cycles = 5;
  static constexpr int base_cycles = 8;

  int sel = 0;
  int th = 0;
  int cycles_enabled = 0;
  std::deque<int> window;
  std::vector<int> base_readings;
  double baseline_codes = 0.0;
  static constexpr int hold_edges = 2;
  int baseline_pending = 0;
  bool baseline_held = false;

  int code = 0;
  bool valid = false;
  bool alarm = false;
  bool sample_en = false;

  static int decode(const uint64_t q, const bool ph) {
    for (int i = 0; i < 64; i++) {
      const bool bit = (q >> i) & 1U;
      if (bit != ph) return i;
    }
    return 64;
  }

  void edge(bool en, int sel_pin, int th_pin, bool ph, uint64_t q) {
    if (!en) {
      sel = sel_pin;
      th = th_pin;
      cycles_enabled = 0;
      window.clear();
      base_readings.clear();
      baseline_pending = 0;
      baseline_held = false;
      code = 0;
      valid = false;
      alarm = false;
      sample_en = false;
      return;
    }

    cycles_enabled++;
    if (cycles_enabled == wait_cycles - 1) sample_en = true;
    if (cycles_enabled <= wait_cycles) return;

    const int reading = decode(q, ph);
    code = reading;
    window.push_front(reading);
    const size_t k = size_t(1) << sel;
    while (window.size() > k) window.pop_back();

    // Decide with the baseline held before this edge
    if (baseline_held) {
      double mean = 0.0;
      for (const int r : window) mean += r;
      mean /= double(window.size());
      valid = true;
      alarm = (baseline_codes - mean) >= th / 2.0;
    }

    // The baseline takes effect two edges after its eighth reading
    if (baseline_pending > 0) {
      if (--baseline_pending == 0) baseline_held = true;
      return;
    }

    // Hold the baseline as the average of eight consecutive readings from 1 to 63,
    // rounded to a half code. A reading of 0 or 64 starts the count over.
    if (!baseline_held) {
      if (reading == 0 || reading == 64) {
        base_readings.clear();
        return;
      }
      base_readings.push_back(reading);
      if (int(base_readings.size()) == base_cycles) {
        double total = 0.0;
        for (const int r : base_readings) total += r;
        baseline_codes = std::floor(2.0 * total / base_cycles + 0.5) / 2.0;
        baseline_pending = hold_edges;
      }
    }
  }
};

struct Stimulus {
  bool en;
  int sel;
  int th;
  int reading;
};

struct Outputs {
  int code;
  bool valid;
  bool alarm;
  bool sample_en;

  bool operator==(const Outputs &other) const {
    return code == other.code && valid == other.valid && alarm == other.alarm &&
           sample_en == other.sample_en;
  }
};

struct Bench {
  Vnt_logic dut;
  Reference ref;
  std::mt19937 rng{20261222U};
  bool ph = false;
  int checks = 0;
  int failures = 0;
  int cycle = 0;
  std::string case_name;
  int case_failures = 0;
  std::vector<std::string> missed;

  // Build a sampled word with the edge stopped before tap 'reading'
  uint64_t word(int reading, bool polarity) {
    uint64_t q = 0;
    for (int i = 0; i < 64; i++) {
      bool bit;
      if (i < reading) bit = polarity;
      else if (i == reading) bit = !polarity;
      else bit = rng() & 1U;
      q |= uint64_t(bit) << i;
    }
    return q;
  }

  Outputs outputs() const {
    return {int(dut.code), bool(dut.valid), bool(dut.alarm), bool(dut.sample_en)};
  }

  // Start a named case and list the previous one if it failed
  void open_case(const std::string &name) {
    close_case();
    case_name = name;
    case_failures = failures;
  }

  void close_case() {
    if (case_name.empty() || failures == case_failures) return;
    for (const auto &m : missed)
      if (m == case_name) return;
    missed.push_back(case_name);
  }

  // Check one expected answer of the current case
  void expect(bool ok, const char *what) {
    checks++;
    if (ok) return;
    failures++;
    if (failures <= 40)
      std::printf("  %s failed at cycle %d: %s\n", case_name.c_str(), cycle, what);
  }

  void step(const Stimulus &s, const char *name) {
    const uint64_t q = word(s.reading, ph);
    dut.en = s.en;
    dut.sel = s.sel;
    dut.th = s.th;
    dut.ph = ph;
    dut.q = q;
    dut.clk = 0;
    dut.eval();
    dut.clk = 1;
    dut.eval();
    ref.edge(s.en, s.sel, s.th, ph, q);
    cycle++;
    ph = !ph;

    checks++;
    if (dut.code != ref.code || bool(dut.valid) != ref.valid || bool(dut.alarm) != ref.alarm ||
        bool(dut.sample_en) != ref.sample_en) {
      failures++;
      if (failures <= 40)
        std::printf("  mismatch in %s, cycle %d: code %d/%d valid %d/%d alarm %d/%d sample_en %d/%d\n",
                    name, cycle, int(dut.code), ref.code, int(dut.valid), int(ref.valid),
                    int(dut.alarm), int(ref.alarm), int(dut.sample_en), int(ref.sample_en));
    }
  }

  // Move every input with the clock held at one level; no edge reaches the logic
  void stopped(bool level) {
    std::uniform_int_distribution<int> pick(0, 64);
    dut.clk = level;
    dut.en = pick(rng) & 1;
    dut.sel = pick(rng) % 4;
    dut.th = pick(rng) % 16;
    dut.ph = pick(rng) & 1;
    dut.q = word(pick(rng), dut.ph);
    dut.eval();
  }

  void reset(int sel, int th, int cycles = 2) {
    for (int i = 0; i < cycles; i++) step({false, sel, th, 0}, "reset");
  }
};

// Run one case: a reading per enabled cycle after reset
static void run_case(Bench &bench, const char *name, int sel, int th,
                     const std::vector<int> &readings, int expect_alarms, bool check_expect) {
  std::printf("case %s (K = %d, th = %d half codes)\n", name, 1 << sel, th);
  bench.open_case(name);
  bench.reset(sel, th);
  int alarms = 0;
  for (const int r : readings) {
    bench.step({true, sel, th, r}, name);
    alarms += bench.dut.alarm ? 1 : 0;
  }
  if (check_expect && ((expect_alarms == 0) != (alarms == 0))) {
    bench.failures++;
    std::printf("  expected %s alarm, saw %d alarms\n", expect_alarms ? "an" : "no", alarms);
  }
}

// Step one enabled case through its readings: valid from valid_edge on, and never an alarm
static void expect_quiet_baseline(Bench &bench, const char *name, int sel, int th,
                                  const std::vector<int> &readings, int valid_edge, const char *why) {
  for (int edge = 1; edge <= int(readings.size()); edge++) {
    bench.step({true, sel, th, readings[edge - 1]}, name);
    bench.expect(bench.dut.valid == (edge >= valid_edge), why);
    bench.expect(!bench.dut.alarm, "no alarm before or after the baseline");
  }
}

int main(int argc, char **argv) {
  Verilated::commandArgs(argc, argv);
  Bench bench;
  const int settle = 5 + 8;
  const int first_valid = settle + 3;
  const int first_sample = 4;

  // Steady readings at every K
  for (int sel = 0; sel < 4; sel++) {
    std::vector<int> r(settle + 30, 48);
    run_case(bench, "steady", sel, 3, r, 0, true);
  }

  // One-code rise and fall split at K = 1 (alternating polarities)
  {
    std::vector<int> r;
    for (int i = 0; i < settle + 30; i++) r.push_back(i % 2 ? 47 : 48);
    run_case(bench, "polarity_split", 0, 3, r, 0, true);
  }

  // Two-code fall must alarm at every K, one-code fall must not
  for (int sel = 0; sel < 4; sel++) {
    std::vector<int> down2(settle + 10, 48), down1(settle + 10, 48);
    for (int i = 0; i < 12; i++) {
      down2.push_back(46);
      down1.push_back(47);
    }
    run_case(bench, "fall_2_codes", sel, 3, down2, 1, true);
    run_case(bench, "fall_1_code", sel, 3, down1, 0, true);
  }

  // Baseline near a tap boundary: six readings of 47 and two of 48
  {
    std::vector<int> r(5, 0);
    const int base[8] = {47, 48, 47, 47, 48, 47, 47, 47};
    for (const int b : base) r.push_back(b);
    for (int i = 0; i < 30; i++) r.push_back(base[i % 8]);
    run_case(bench, "boundary_baseline", 3, 1, r, 0, true);
  }

  // Stalled line reads 0 and alarms; an edge off the end reads 64
  {
    std::vector<int> stall(settle + 5, 48), overflow(settle + 5, 48);
    for (int i = 0; i < 5; i++) {
      stall.push_back(0);
      overflow.push_back(64);
    }
    run_case(bench, "stalled_line", 0, 3, stall, 1, true);
    run_case(bench, "overflow", 0, 3, overflow, 0, true);
  }

  // Settings change while enabled waits for the next enable
  {
    std::printf("case settings_change\n");
    bench.open_case("settings_change");
    bench.reset(0, 3);
    for (int i = 0; i < settle + 5; i++) bench.step({true, 0, 3, 48}, "settings_change");

    // Keep K = 1 and 1.5 codes: a 3-code fall alarms at once
    for (int i = 0; i < 5; i++) {
      bench.step({true, 3, 15, 45}, "settings_change");
      bench.expect(bench.dut.alarm, "alarm with the held K = 1 and th = 3");
    }

    // Take K = 8 and 7.5 codes at the next enable
    bench.reset(3, 15);
    for (int i = 0; i < settle + 5; i++) bench.step({true, 3, 15, 48}, "settings_change");
    for (int i = 0; i < 8; i++) {
      bench.step({true, 3, 15, 45}, "settings_change");
      bench.expect(!bench.dut.alarm, "no alarm on a 3-code fall with th = 15");
    }
    for (int i = 1; i <= 8; i++) {
      bench.step({true, 3, 15, 37}, "settings_change");
      bench.expect(bench.dut.alarm == (i >= 5), "alarm once the K = 8 mean falls 7.5 codes");
    }
  }

  // Drop en during the wait or the baseline, then enable again
  for (int drop_after = 1; drop_after <= settle; drop_after++) {
    const char *name = drop_after <= 5 ? "en_drop_wait" : "en_drop_baseline";
    std::printf("case %s after %d enabled cycles\n", name, drop_after);
    bench.open_case(name);
    bench.reset(1, 3);

    // Run at a higher level that the new baseline must not keep
    for (int i = 0; i < drop_after; i++) {
      bench.step({true, 1, 3, 60}, name);
      bench.expect(!bench.dut.valid, "valid low before the drop");
    }

    // Reset at the first edge with en low
    bench.step({false, 1, 3, 60}, name);
    bench.expect(bench.outputs() == Outputs{0, false, false, false}, "reset state after one low edge");

    // Wait and take the baseline again from the start
    for (int edge = 1; edge <= settle + 12; edge++) {
      bench.step({true, 1, 3, 48}, name);
      bench.expect(bench.dut.sample_en == (edge >= first_sample), "sample_en at the fourth edge");
      bench.expect(bench.dut.valid == (edge >= first_valid), "first valid at the 16th edge");
      bench.expect(!bench.dut.alarm, "baseline from readings after the new enable");
    }
  }

  // Change the settings while enabled, on the last low edge and on the enabling edge
  {
    std::printf("case settings_held\n");
    bench.open_case("settings_held");

    // Hold K = 1 and 1.5 codes after a move to K = 8 and 7.5 codes
    bench.reset(0, 3);
    for (int i = 0; i < settle + 4; i++) bench.step({true, 0, 3, 48}, "settings_held");
    for (int i = 0; i < 4; i++) bench.step({true, 3, 15, 48}, "settings_held");
    bench.step({true, 3, 15, 46}, "settings_held");
    bench.expect(bench.dut.alarm, "2-code fall alarms with the held K = 1, th = 3");

    // Take the pins of the last low edge, not those of the enabling edge
    bench.step({false, 3, 15, 0}, "settings_held");
    bench.step({false, 0, 3, 0}, "settings_held");
    for (int i = 0; i < settle + 4; i++) bench.step({true, 3, 15, 48}, "settings_held");
    bench.step({true, 3, 15, 46}, "settings_held");
    bench.expect(bench.dut.alarm, "2-code fall alarms with the last low edge's K = 1, th = 3");

    // Hold K = 8 and 7.5 codes after a move to K = 1 and 0 codes
    bench.reset(3, 15);
    for (int i = 0; i < settle + 4; i++) {
      bench.step({true, 0, 0, 48}, "settings_held");
      bench.expect(!bench.dut.alarm, "no alarm on steady readings with the held th = 15");
    }
    for (int i = 1; i <= 10; i++) {
      bench.step({true, 0, 0, 40}, "settings_held");
      bench.expect(bench.dut.alarm == (i >= 8), "8-code fall alarms once the K = 8 window is full of it");
    }
  }

  // Stop the clock in the wait, the baseline and the run, low and high
  for (const int stop_after : {3, 9, 20}) {
    for (const bool level : {false, true}) {
      std::printf("case clock_stop after %d enabled edges, clock %s\n", stop_after, level ? "high" : "low");
      bench.open_case("clock_stop");
      bench.reset(1, 3);
      for (int i = 0; i < stop_after; i++) bench.step({true, 1, 3, i % 2 ? 47 : 49}, "clock_stop");

      // Hold every output while the inputs move
      const Outputs held = bench.outputs();
      for (int i = 0; i < 12; i++) {
        bench.stopped(level);
        bench.expect(bench.outputs() == held, "outputs held with the clock stopped");
      }

      // Carry on as if the clock had never stopped
      for (int edge = stop_after + 1; edge <= 36; edge++) {
        const int reading = edge >= 30 ? 46 : (edge % 2 ? 49 : 47);
        bench.step({true, 1, 3, reading}, "clock_stop");
        bench.expect(bench.dut.sample_en == (edge >= first_sample), "sample_en at the fourth edge");
        bench.expect(bench.dut.valid == (edge >= first_valid), "first valid at the 16th edge");
        bench.expect(bench.dut.code == (edge > 5 ? reading : 0), "reading after the restart");
        bench.expect(bench.dut.alarm == (edge >= 31), "alarm once both K = 2 readings are 2 codes down");
      }
    }
  }

  // A stalled or overflowing line during the baseline starts the count over
  for (const int bad : {0, 64}) {
    for (int position = 0; position < 8; position++) {
      const char *name = bad == 0 ? "baseline_stall" : "baseline_overflow";
      std::printf("case %s at baseline reading %d\n", name, position + 1);
      bench.open_case(name);
      bench.reset(1, 3);
      const int valid_edge = 5 + position + 1 + 8 + 3;
      std::vector<int> r(valid_edge + 10, 48);
      for (int edge = 6; edge <= 5 + position; edge++) r[edge - 1] = 60;
      r[5 + position] = bad;
      expect_quiet_baseline(bench, name, 1, 3, r, valid_edge, "valid after eight in-range readings");
    }
  }

  // Repeated and lasting stalls keep valid low
  {
    std::printf("case baseline_repeated\n");
    bench.open_case("baseline_repeated");
    bench.reset(2, 3);
    std::vector<int> r(5, 48);
    for (const int b : {48, 48, 48, 0, 48, 48, 48, 48, 48, 48, 48, 64, 64, 48, 0}) r.push_back(b);
    for (int i = 0; i < 30; i++) r.push_back(0);
    const int valid_edge = int(r.size()) + 8 + 3;
    for (int i = 0; i < 20; i++) r.push_back(48);
    expect_quiet_baseline(bench, "baseline_repeated", 2, 3, r, valid_edge,
                          "valid after eight consecutive in-range readings");
  }

  // A droop that stalls the line during wake-up must not blind the alarm
  {
    std::printf("case wake_droop\n");
    bench.open_case("wake_droop");
    bench.reset(0, 3);
    std::vector<int> r(5, 48);
    for (const int b : {48, 48, 48, 0, 0}) r.push_back(b);
    for (int i = 0; i < 18; i++) r.push_back(48);
    const int fall_edge = int(r.size()) + 1;
    for (int i = 0; i < 6; i++) r.push_back(46);
    for (int edge = 1; edge <= int(r.size()); edge++) {
      bench.step({true, 0, 3, r[edge - 1]}, "wake_droop");
      bench.expect(bench.dut.alarm == (edge >= fall_edge), "2-code fall alarms against a baseline of 48");
    }
  }

  // Round the baseline to the nearest half code, halves up
  for (int low = 0; low < 4; low++) {
    const int sum8 = 7 * 48 + 48 - low;
    const int baseline2 = (sum8 + 2) / 4;
    for (const int th : {baseline2 - 88, baseline2 - 87}) {
      std::printf("case baseline_rounding (sum %d, th = %d half codes)\n", sum8, th);
      bench.open_case("baseline_rounding");
      bench.reset(0, th);
      std::vector<int> r(5, 48);
      for (int i = 0; i < 8; i++) r.push_back(i == 3 ? 48 - low : 48);
      for (int i = 0; i < 4; i++) r.push_back(48);
      for (const int reading : r) {
        bench.step({true, 0, th, reading}, "baseline_rounding");
        bench.expect(!bench.dut.alarm, "no alarm on steady readings");
      }
      bench.step({true, 0, th, 44}, "baseline_rounding");
      bench.expect(bench.dut.alarm == (th == baseline2 - 88), "alarm exactly at th = baseline2 - 2 reading");
    }
  }

  // Random readings, droops, settings and enables
  {
    std::printf("case random\n");
    bench.open_case("random");
    std::uniform_int_distribution<int> pick(0, 99);
    for (int run = 0; run < 200; run++) {
      const int sel = pick(bench.rng) % 4;
      const int th = pick(bench.rng) % 16;
      const int level = 30 + pick(bench.rng) % 30;
      bench.reset(sel, th, 1 + pick(bench.rng) % 2);
      const int length = 5 + pick(bench.rng) % 40;
      for (int i = 0; i < length; i++) {
        int r = level + pick(bench.rng) % 3 - 1;
        const int roll = pick(bench.rng);
        if (roll < 8) r = level - 1 - pick(bench.rng) % 8;
        else if (roll < 10) r = 0;
        else if (roll < 12) r = 64;
        bench.step({true, sel, th, r}, "random");
      }
    }
  }

  // List the cases that missed
  bench.close_case();
  std::printf("missed cases:");
  for (const auto &m : bench.missed) std::printf(" %s", m.c_str());
  std::printf("%s\n", bench.missed.empty() ? " none" : "");

  std::printf("checks = %d\n", bench.checks);
  std::printf("failures = %d\n", bench.failures);
  return 0;
}
