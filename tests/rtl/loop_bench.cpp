#include <cmath>
#include <cstdint>
#include <cstdio>
#include <memory>
#include <random>
#include <string>
#include <vector>

#include "Vpll_logic.h"
#include "verilated.h"

// REGISTER DEFAULTS
constexpr int KP_MANT = 176;
constexpr int KP_SHIFT = 12;
constexpr int KI_MANT = 22;
constexpr int KI_SHIFT = 15;

constexpr double F_REF = 50e6;
constexpr double T_REF = 1.0 / F_REF;
constexpr double TAP_NOMINAL = 34e-12;
constexpr double STEP_NOMINAL = 0.3e6;

struct Dco {
  int n;
  double step;       // Hz per fine LSB
  double lock_code;  // fine code that gives exactly n * F_REF
  double frequency(int fine) const { return n * F_REF + step * (fine - lock_code); }
};

struct Result {
  std::vector<int> error;
  std::vector<int> fine;
  std::vector<int> lock;
  std::vector<double> frequency;
};

class Loop {
 public:
  // The preset is a fine code with up to four fraction bits.
  Loop(const Dco& dco, double tap, int tdc_norm, int dco_norm, double preset, double phase)
      : dco_(dco), tap_(tap), phase_(phase), top_(new Vpll_logic{&context_}) {
    top_->band_set = 7;
    top_->fine_preset = static_cast<int>(std::floor(16 * preset + 0.5));
    top_->n_set = dco.n;
    top_->kp_mant = KP_MANT;
    top_->kp_shift = KP_SHIFT;
    top_->ki_mant = KI_MANT;
    top_->ki_shift = KI_SHIFT;
    top_->tdc_norm = tdc_norm;
    top_->dco_norm = dco_norm;
    top_->enable = 1;
    top_->q = thermometer();
    top_->ref_clk = 0;
    top_->rst_n = 0;
    top_->eval();
    top_->rst_n = 1;
    top_->eval();
  }

  ~Loop() { top_->final(); }

  Vpll_logic& top() { return *top_; }
  Dco& dco() { return dco_; }
  void kick(double seconds) { phase_ += seconds; }
  void set_bubbles(double probability) { bubbles_ = probability; }

  // One ref period: rising edge, TDC word from the divider edge, falling edge.
  void cycle(Result& result) {
    top_->ref_clk = 1;
    top_->eval();
    int fine = top_->fine;
    top_->q = thermometer();
    top_->eval();
    top_->ref_clk = 0;
    top_->eval();

    double frequency = dco_.frequency(fine);
    phase_ += dco_.n / frequency - T_REF;
    phase_ -= T_REF * std::round(phase_ / T_REF);

    result.error.push_back(static_cast<int8_t>(top_->phase_error << 2) >> 2);
    result.fine.push_back(fine);
    result.lock.push_back(top_->lock);
    result.frequency.push_back(frequency);
  }

  Result run(int cycles) {
    Result result;
    for (int k = 0; k < cycles; k++) cycle(result);
    return result;
  }

 private:
  uint32_t thermometer() {
    int count = static_cast<int>(std::floor(phase_ / tap_)) + 16;
    count = std::max(0, std::min(32, count));
    uint32_t word = count == 32 ? 0xffffffffu : ((1u << count) - 1u);
    if (count > 1 && count < 31 && uniform_(random_) < bubbles_) {
      // Swap the last one with the first zero, as a late tap flop would.
      word ^= (1u << (count - 1)) | (1u << count);
    }
    return word;
  }

  VerilatedContext context_;
  Dco dco_;
  double tap_;
  double phase_;
  double bubbles_ = 0.0;
  std::mt19937 random_{12345};
  std::uniform_real_distribution<double> uniform_{0.0, 1.0};
  std::unique_ptr<Vpll_logic> top_;
};

// CHECKS
static int passed = 0;
static int failed = 0;

static void check(bool condition, const std::string& name, const std::string& detail) {
  if (condition) {
    passed++;
    std::printf("PASS %s\n", name.c_str());
  } else {
    failed++;
    std::printf("FAIL %s: %s\n", name.c_str(), detail.c_str());
  }
}

static int first_lock(const Result& r) {
  for (size_t k = 0; k < r.lock.size(); k++)
    if (r.lock[k]) return static_cast<int>(k);
  return -1;
}

// Lock as the loop bench judges it: the last 20 cycles within 2 taps,
// mean frequency within 0.1% and the detector asserted.
static bool locked_at_end(const Result& r, int n, std::string& detail) {
  size_t end = r.error.size();
  double sum = 0.0;
  int worst = 0;
  bool detector = true;
  for (size_t k = end - 20; k < end; k++) {
    worst = std::max(worst, std::abs(r.error[k]));
    sum += r.frequency[k];
    detector = detector && r.lock[k];
  }
  double offset = (sum / 20.0 - n * F_REF) / (n * F_REF);
  char text[160];
  std::snprintf(text, sizeof text, "worst error %d taps, frequency offset %.4f%%, lock %d, fine %d",
                worst, 100 * offset, detector ? 1 : 0, r.fine.back());
  detail = text;
  return worst <= 2 && std::fabs(offset) < 1e-3 && detector;
}

static void lock_case(const std::string& name, const Dco& dco, double tap, int tdc_norm,
                      int dco_norm, double preset, double phase_taps, int cycles,
                      double bubbles = 0.0) {
  Loop loop(dco, tap, tdc_norm, dco_norm, preset, phase_taps * tap);
  loop.set_bubbles(bubbles);
  Result r = loop.run(cycles);
  std::string detail;
  bool ok = locked_at_end(r, dco.n, detail);
  int at = first_lock(r);
  detail += ", lock after " + std::to_string(at) + " cycles";
  check(ok, name, detail);
  std::printf("     %s\n", detail.c_str());
}

static void gain_case(const Dco& dco, double phase_taps, int tdc_norm, int dco_norm,
                      double kp) {
  Loop loop(dco, TAP_NOMINAL, tdc_norm, dco_norm, 128, (phase_taps + 0.5) * TAP_NOMINAL);
  Result r = loop.run(8);
  int step = 0;
  for (int f : r.fine)
    if (f != 128) { step = f - 128; break; }
  double expected = kp * phase_taps;
  char text[120];
  std::snprintf(text, sizeof text, "first step %d LSB, expected %.2f", step, expected);
  check(std::fabs(step - expected) <= 1.0, "proportional_step_n" + std::to_string(dco.n) +
        (phase_taps > 0 ? "_plus" : "_minus") + "_norm" +
        std::to_string(tdc_norm) + "_" + std::to_string(dco_norm), text);
  std::printf("     %s\n", text);
}

static void saturation_case(const std::string& side, double unreachable, double reachable,
                            int preset) {
  Dco dco{16, STEP_NOMINAL, unreachable};
  Loop loop(dco, TAP_NOMINAL, 128, 128, preset, 0.0);
  Result r = loop.run(400);
  int low = 255, high = 0, jump = 0, error_low = 0, error_high = 0;
  for (size_t k = 0; k < r.fine.size(); k++) {
    low = std::min(low, r.fine[k]);
    high = std::max(high, r.fine[k]);
    error_low = std::min(error_low, r.error[k]);
    error_high = std::max(error_high, r.error[k]);
    if (k > 0) jump = std::max(jump, std::abs(r.fine[k] - r.fine[k - 1]));
  }
  bool end = side == "high" ? high == 255 : low == 0;
  char text[160];
  std::snprintf(text, sizeof text, "fine %d to %d, largest step %d, error %d to %d, lock %d", low,
                high, jump, error_low, error_high, r.lock.back());
  check(end && jump < 64 && error_low == -16 && error_high == 16 && !r.lock.back(),
        "fine_saturates_" + side, text);
  std::printf("     %s\n", text);

  loop.dco().lock_code = reachable;
  r = loop.run(600);
  std::string detail;
  bool ok = locked_at_end(r, 16, detail);
  detail += ", lock after " + std::to_string(first_lock(r)) + " cycles";
  check(ok, "recovery_after_" + side + "_saturation", detail);
  std::printf("     %s\n", detail.c_str());
}

int main(int argc, char** argv) {
  Verilated::commandArgs(argc, argv);

  // LOCK FROM A PHASE ERROR
  Dco n16{16, STEP_NOMINAL, 128.3};
  Dco n8{8, STEP_NOMINAL, 90.6};
  lock_case("n16_phase_plus12", n16, TAP_NOMINAL, 128, 128, 128, 12.0, 200);
  lock_case("n16_phase_minus12", n16, TAP_NOMINAL, 128, 128, 128, -12.0, 200);
  lock_case("n8_phase_plus12", n8, TAP_NOMINAL, 128, 128, 91, 12.0, 200);
  lock_case("n8_phase_minus12", n8, TAP_NOMINAL, 128, 128, 91, -12.0, 200);

  // LOCK FROM A FRACTIONAL PRESET
  // The lock code 128.3 is 128 5/16 to 4 fraction bits, and half an LSB
  // either way is what an integer preset can cost.
  lock_case("n16_preset_fraction_exact", n16, TAP_NOMINAL, 128, 128, 128.3, 12.0, 600);
  lock_case("n16_preset_half_above", n16, TAP_NOMINAL, 128, 128, 128.8, 12.0, 600);
  lock_case("n16_preset_half_below", n16, TAP_NOMINAL, 128, 128, 127.8, 12.0, 600);

  // LOCK FROM A FREQUENCY ERROR WITH THE TDC SATURATED
  lock_case("n16_fine_minus20", n16, TAP_NOMINAL, 128, 128, 108, 0.0, 600);
  lock_case("n8_fine_plus20", n8, TAP_NOMINAL, 128, 128, 111, 0.0, 600);

  // PROPORTIONAL STEP
  // The first closed-loop code must move by Kp times the error, a factor of
  // 2 in either normalisation or in N shows here.
  gain_case(Dco{16, STEP_NOMINAL, 128.0}, 12.0, 128, 128, 1.0 * KP_MANT * 16 / 4096);
  gain_case(Dco{8, STEP_NOMINAL, 128.0}, -12.0, 128, 128, 1.0 * KP_MANT * 8 / 4096);
  gain_case(Dco{16, STEP_NOMINAL, 128.0}, -12.0, 128, 128, 1.0 * KP_MANT * 16 / 4096);
  gain_case(Dco{16, 0.24e6, 128.0}, 12.0, 169, 160, 1.0 * KP_MANT * 16 / 4096 * 169 / 128 * 160 / 128);

  // NORMALISED GAINS AT A SLOW TAP AND A SMALL DCO STEP
  Dco slow{16, 0.24e6, 140.5};
  lock_case("n16_normalised_45ps", slow, 45e-12, 169, 160, 140, 12.0, 200);

  // BUBBLES IN THE THERMOMETER WORD
  lock_case("n16_bubbles", n16, TAP_NOMINAL, 128, 128, 128, 12.0, 200, 0.5);

  // CODE SATURATION AND RECOVERY
  // Out of range the divider slips cycles and the TDC sign alternates, so the
  // code is not pinned; it must reach the end of its range and never wrap.
  saturation_case("high", 300.0, 250.0, 250);
  saturation_case("low", -40.0, 6.0, 10);

  // LOCK DETECTOR TIMING
  {
    Loop loop(n16, TAP_NOMINAL, 128, 128, 128, 0.0);
    Result r = loop.run(200);
    int in_window = 0;
    bool early = false;
    for (size_t k = 0; k < r.lock.size(); k++) {
      if (r.lock[k] && in_window < 32) early = true;
      in_window = std::abs(r.error[k]) <= 2 ? in_window + 1 : 0;
    }
    check(!early && r.lock.back(), "lock_needs_32_cycles",
          "early " + std::to_string(early) + ", lock " + std::to_string(r.lock.back()));

    loop.dco().lock_code += 120.0;
    r = loop.run(12);
    int outside = 0, dropped = -1;
    for (size_t k = 0; k < r.lock.size(); k++) {
      if (!r.lock[k]) { dropped = static_cast<int>(k); break; }
      outside = std::abs(r.error[k]) > 8 ? outside + 1 : 0;
    }
    check(dropped >= 0 && outside == 4, "loss_after_4_cycles", "lock dropped at " + std::to_string(dropped) + " after " +
          std::to_string(outside) + " cycles outside");
  }

  // LOOP OPEN
  {
    Loop loop(n16, TAP_NOMINAL, 128, 128, 77, 12.0 * TAP_NOMINAL);
    loop.top().enable = 0;
    Result r = loop.run(50);
    bool held = true;
    for (int f : r.fine) held = held && f == 77;
    check(held && loop.top().align && !loop.top().lock, "open_loop_holds_preset",
          "fine " + std::to_string(r.fine.back()) + ", align " + std::to_string(loop.top().align));
  }

  std::printf("%d passed, %d failed\n", passed, failed);
  return failed ? 1 : 0;
}
