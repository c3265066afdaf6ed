// Self-checking bench of the droop alarm logic
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <deque>
#include <random>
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

    // Hold the baseline as a K = 8 average rounded to a half code
    if (!baseline_held) {
      base_readings.push_back(reading);
      if (int(base_readings.size()) == base_cycles) {
        double total = 0.0;
        for (const int r : base_readings) total += r;
        baseline_codes = std::floor(2.0 * total / base_cycles + 0.5) / 2.0;
        baseline_held = true;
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

struct Bench {
  Vnt_logic dut;
  Reference ref;
  std::mt19937 rng{20261222U};
  bool ph = false;
  int checks = 0;
  int failures = 0;
  int cycle = 0;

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
      if (failures <= 20)
        std::printf("  mismatch in %s, cycle %d: code %d/%d valid %d/%d alarm %d/%d sample_en %d/%d\n",
                    name, cycle, int(dut.code), ref.code, int(dut.valid), int(ref.valid),
                    int(dut.alarm), int(ref.alarm), int(dut.sample_en), int(ref.sample_en));
    }
  }

  void reset(int sel, int th, int cycles = 2) {
    for (int i = 0; i < cycles; i++) step({false, sel, th, 0}, "reset");
  }
};

// Run one case: a reading per enabled cycle after reset
static void run_case(Bench &bench, const char *name, int sel, int th,
                     const std::vector<int> &readings, int expect_alarms, bool check_expect) {
  std::printf("case %s (K = %d, th = %d half codes)\n", name, 1 << sel, th);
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

int main(int argc, char **argv) {
  Verilated::commandArgs(argc, argv);
  Bench bench;
  const int settle = 5 + 8;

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
    bench.reset(0, 3);
    for (int i = 0; i < settle + 5; i++) bench.step({true, 0, 3, 48}, "settings_change");
    for (int i = 0; i < 5; i++) bench.step({true, 3, 15, 45}, "settings_change");
    bench.reset(3, 15);
    for (int i = 0; i < settle + 5; i++) bench.step({true, 3, 15, 48}, "settings_change");
  }

  // Random readings, droops, settings and enables
  {
    std::printf("case random\n");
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

  std::printf("checks = %d\n", bench.checks);
  std::printf("failures = %d\n", bench.failures);
  return 0;
}
