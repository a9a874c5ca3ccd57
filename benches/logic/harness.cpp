#include <algorithm>
#include <cmath>
#include <cstdio>
#include <deque>
#include <functional>
#include <memory>
#include <random>
#include <string>
#include <vector>

#include "Vbeaclk_ctrl.h"
#include "Vbeaclk_ctrl___024root.h"
#include "verilated.h"

namespace {

// MEASURED FIGURES
// Transistor figures from the note Frequency plan against measured numbers.
// The band step is 2.1 to 3.4 % over corners, and the fine LSB at the 4 GHz
// band is 0.132 % at tt and 0.181 % at ss. An injection removes 0.81 to 0.89
// of an early phase error and 0.32 to 0.40 of a late one. The ring below is
// pulled less on the early side than measured (0.6) and takes the smallest
// late figure (0.32), which gives lock ranges of 0.60 % early and 0.32 % late
// at N = 16.
constexpr double BAND_STEP = 0.030;
constexpr double FINE_LSB = 0.0015;
constexpr double FINE_LSB_TT = 0.00132;
constexpr double FINE_LSB_SS = 0.00181;
constexpr double BETA_EARLY = 0.60;
constexpr double BETA_LATE = 0.32;

// STROBE TRIM
// The detector's balance against the injection's neutral point, at the trim's
// reset code, is set per case. One trim code moves it by about 0.74 ps (0.71
// to 0.77 ps measured at tt on the inject bench). The inject bench's nulling
// codes lie from 13.75 codes below the reset code (ss, -40 C) to 13.5 above it
// (ff, 125 C). Two cases take those distances at this step, and two take the
// 18 and 29 codes that leave 8 codes to spare at either end of the range.
constexpr int TRIM_TOP = 63;
constexpr double TRIM_STEP = 0.74e-12;
const std::vector<double> RESET_BALANCES = {10.2e-12, -10.0e-12, 13.3e-12, -21.5e-12};
constexpr double TRIM_RESIDUAL_LIMIT = 1e-12;

// NOISE ESTIMATES
// Ring phase wander in a reference period and detector input noise, rms, both
// estimates, drawn with a fixed seed. Without noise the settled bang-bang loop
// only replays its modulator's pattern.
constexpr double RING_WANDER = 0.15e-12;
constexpr double DETECTOR_NOISE = 0.2e-12;
constexpr unsigned SEED = 20250;

constexpr double F_REF = 250e6;
constexpr double T_REF = 1.0 / F_REF;
constexpr double PI = 3.14159265358979323846;
constexpr double LOCK_TIME_LIMIT = 5e-6;
constexpr double LOR_LIMIT_PERIODS = 8.0;
constexpr double SEARCH_RESIDUAL = 0.004;
constexpr int SETTLE_EDGES = 8;        // settling cycles before each search count
constexpr double DRIFT_PHASE_LIMIT = 0.1;

// GAIN REGISTER
// Accepted tracking shifts k are 9 and 10. The slowest, 10, still follows the
// temperature ramp.
constexpr int GAIN_SLOWEST = 10;
const std::vector<int> GAIN_REFUSED = {0, 7, 8, 11, 12, 15, 0x19};

// REGISTER ADDRESSES
constexpr int CTRL = 0;
constexpr int NDIV = 1;
constexpr int GAIN = 2;
constexpr int PW_TRIM = 3;
constexpr int BAND_OVR = 4;
constexpr int FINE_OVR = 5;
constexpr int STATUS = 6;
constexpr int BAND = 7;
constexpr int FINE = 8;
constexpr int TRIM_OVR = 9;
constexpr int TRIM = 10;
constexpr int SKIP = 11;
constexpr int ST_SEARCH = 1;           // STATUS.state of the searches
constexpr int ST_TRACK = 2;
constexpr int ST_LOCKED = 3;

struct Ring {
    double f_top = 6e9;            // band 0 at fine 64
    double band_step = BAND_STEP;
    double fine_lsb = FINE_LSB;
    double beta_early = BETA_EARLY;
    double beta_late = BETA_LATE;
    bool falling_lock = false;     // lock on the ph0-falling crossing
    bool detector_inverted = false;
    bool band_bits_swapped = false; // band3 and band4 exchanged in the ring
    double strobe_offset = 0;      // balance at the reset trim code, positive calls a late ring early
    double trim_step = TRIM_STEP;
    int trim_reset = 38;           // read from the logic in reset

    // Balance against the neutral point at a trim code, in seconds.
    double balance(int trim) const { return strobe_offset + (trim - trim_reset) * trim_step; }

    double frequency(int band, int fine) const {
        if (band_bits_swapped) band = (band & 0x7) | ((band & 0x8) << 1) | ((band & 0x10) >> 1);
        return f_top / std::pow(1.0 + band_step, band) * (1.0 - fine_lsb * (fine - 64));
    }
};

// Ring with band b at fine 64 placed so that N times the reference sits
// offset band steps above it (positive is a faster band-b ring).
Ring ring_at(int n, int band, double offset, double lsb = FINE_LSB) {
    Ring ring;
    ring.fine_lsb = lsb;
    ring.f_top = n * F_REF * std::pow(1.0 + BAND_STEP, band) * (1.0 + offset * BAND_STEP);
    return ring;
}

struct Cycle {
    double time;
    int band;
    int fine;
    int trim;
    bool inj_en;
    bool injected;
    bool lock;
    bool lor;
    bool cal_fail;
    bool out_en;
    int state;                     // STATUS.state
    double error;                  // ring phase at the injection, cycles, positive early
    double theta;
    long edge;                     // rising clk_ref edges since rst_n rose
    int ftl_gear = 0;              // 0 for the 1/4 LSB gear to 3 for tracking
};

struct Write {
    int address;
    int data;
};

int failures = 0;
int checks = 0;

void check(const std::string &name, bool ok, const std::string &detail) {
    ++checks;
    if (ok) {
        std::printf("PASS %s (%s)\n", name.c_str(), detail.c_str());
    } else {
        ++failures;
        std::printf("MISS %s (%s)\n", name.c_str(), detail.c_str());
    }
    std::fflush(stdout);
}

std::string format(const char *pattern, double a = 0, double b = 0, double c = 0, double d = 0) {
    char text[256];
    std::snprintf(text, sizeof text, pattern, a, b, c, d);
    return text;
}

// BENCH
// The ring phase runs at the frequency of the present band and fine code. At
// each reference edge with injection on, beta/2pi sin(2pi e) of the phase
// error e is removed. clk_mod toggles every two ring cycles (ring/4) and
// clk_div every four (ring/8).
class Bench {
  public:
    explicit Bench(const Ring &ring, int n = 16) : ring_(ring), n_(n) {
        context_ = std::make_unique<VerilatedContext>();
        dut_ = std::make_unique<Vbeaclk_ctrl>(context_.get());
        dut_->rst_n = 0;
        dut_->d_pol = 1;
        dut_->test_gain = 9;
        dut_->eval();
        ref_next_ = 1e-9;
        frequency_ = ring_.frequency(dut_->band, dut_->fine);
        run_for(3 * T_REF);
        ring_.trim_reset = dut_->trim;
        release_reset();
        release_ = time_;
        if (n != 16) {
            // after the reset synchroniser has released the registers
            run_for(3 * T_REF);
            write(NDIV, n);
        }
    }

    Vbeaclk_ctrl &dut() { return *dut_; }
    const std::vector<Cycle> &trace() const { return trace_; }
    double time() const { return time_; }
    double release() const { return release_; }
    void set_n(int n) { n_ = n; }

    void release_reset() {
        dut_->rst_n = 1;
        dut_->eval();
        edges_ = 0;
    }

    // Rising clk_ref edges since rst_n rose.
    long edges() const { return edges_; }

    // Detector decisions taken from a script of the edge count instead of the ring.
    void script(const std::function<bool(long)> &decide) { script_ = decide; }

    void write(int address, int data) { writes_.push_back({address, data}); }

    // A step in the ring's frequency at every code, as a temperature change would give.
    void drift(double factor) { ring_.f_top *= factor; }

    // A step in the detector's balance, as a temperature change would give.
    void move_strobe(double seconds) { ring_.strobe_offset += seconds; }
    const Ring &ring() const { return ring_; }

    int read(int address) {
        dut_->reg_addr = address;
        dut_->eval();
        return dut_->reg_rdata;
    }

    // The reference stops after its next falling edge and its next rising
    // edge comes periods after the last one, shifted by phase periods.
    void stop_reference(int periods, double phase) {
        gap_periods_ = periods;
        gap_phase_ = phase;
    }

    const std::vector<double> &lor_rises() const { return lor_rises_; }
    const std::vector<double> &out_en_rises() const { return out_en_rises_; }
    const std::vector<double> &lock_rises() const { return lock_rises_; }
    const std::vector<double> &lock_with_lor() const { return lock_with_lor_; }
    const std::vector<double> &inj_en_falls() const { return inj_en_falls_; }
    const std::vector<double> &trips() const { return trips_; }
    double gap_start() const { return gap_start_; }
    double gap_end() const { return gap_end_; }

    void run_for(double duration) { run_until(time_ + duration); }

    // Run to just after the next count rising reference edges.
    void run_edges(long count) {
        size_t target = trace_.size() + count;
        while (trace_.size() < target) run_until(ref_next_ + 1e-15);
    }

    // Search step of the band and fine search (cal_search's phase).
    int search_phase() const { return dut_->rootp->beaclk_ctrl__DOT__u_search__DOT__phase; }

    void run_until(double end) {
        while (time_ < end) {
            double ring_edge = time_ + std::max(0.0, (2.0 * (mod_index_ + 1) - theta_) / frequency_);
            if (ref_next_ <= ring_edge && ref_next_ <= end) {
                advance(ref_next_);
                reference_edge();
            } else if (ring_edge <= end) {
                advance(ring_edge);
                ++mod_index_;
                dut_->clk_mod = !dut_->clk_mod;
                if (mod_index_ % 2 == 0) dut_->clk_div = !dut_->clk_div;
                settle();
            } else {
                advance(end);
            }
        }
    }

    // Run until a condition on the last cycle holds, or give up at the limit.
    bool run_to(const std::function<bool(const Cycle &)> &condition, double limit) {
        double end = time_ + limit;
        size_t seen = trace_.size();
        while (time_ < end) {
            run_for(T_REF);
            for (; seen < trace_.size(); ++seen)
                if (condition(trace_[seen])) return true;
        }
        return false;
    }

    // Mean ring frequency error from a time to the end of the trace, as a fraction.
    double frequency_error(double from) const {
        auto first = std::find_if(trace_.begin(), trace_.end(), [from](const Cycle &c) { return c.time >= from; });
        if (first == trace_.end() || trace_.back().time - first->time < 64 * T_REF) return 1.0;
        const Cycle &last = trace_.back();
        double measured = (last.theta - first->theta) / (last.time - first->time);
        return measured / (n_ * F_REF) - 1.0;
    }

  private:
    void advance(double time) {
        theta_ += frequency_ * (time - time_);
        time_ = time;
    }

    void settle() {
        dut_->eval();
        frequency_ = ring_.frequency(dut_->band, dut_->fine);
        if (dut_->lor && !lor_) lor_rises_.push_back(time_);
        if (dut_->out_en && !out_en_) out_en_rises_.push_back(time_);
        if (dut_->lock && !lock_) lock_rises_.push_back(time_);
        if (dut_->lor && (dut_->lock || dut_->out_en)) lock_with_lor_.push_back(time_);
        if (!dut_->inj_en && inj_en_) inj_en_falls_.push_back(time_);
        bool trip = dut_->rootp->beaclk_ctrl__DOT__u_inj_watchdog__DOT__trip;
        if (trip && !trip_) trips_.push_back(time_);
        trip_ = trip;
        inj_en_ = dut_->inj_en;
        lor_ = dut_->lor;
        lock_ = dut_->lock;
        out_en_ = dut_->out_en;
    }

    void reference_edge() {
        if (!dut_->clk_ref) {
            // RISING EDGE
            // The detector calls the phase before this edge's injection moves it.
            bool injected = dut_->inj_en;
            theta_ += RING_WANDER * frequency_ * gauss_(random_);
            double error = theta_ - std::round(theta_);
            double strobe = ring_.balance(dut_->trim);
            bool early = error + DETECTOR_NOISE * frequency_ * gauss_(random_) + strobe * frequency_ > 0;
            if (injected) {
                double beta = error > 0 ? ring_.beta_early : ring_.beta_late;
                theta_ -= beta / (2 * PI) * std::sin(2 * PI * error);
            }
            dut_->clk_ref = 1;
            settle();
            dut_->reg_we = 0;
            ++edges_;
            if (script_) early = script_(edges_);
            // The polarity detector reads the ring a quarter period away, so its bit
            // flips whenever the phase error passes a quarter period, at every slip.
            bool called = early != ring_.detector_inverted;
            bool polarity = (std::fabs(error) < 0.25) != ring_.falling_lock;
            dut_->d_pol = polarity;
            dut_->d_main = polarity ? called : !called;
            settle();
            int state = (read(STATUS) >> 4) & 7;
            trace_.push_back({time_, dut_->band, dut_->fine, dut_->trim, (bool)dut_->inj_en, injected, (bool)dut_->lock,
                              (bool)dut_->lor, (bool)dut_->cal_fail, (bool)dut_->out_en, state, error, theta_, edges_,
                              dut_->rootp->beaclk_ctrl__DOT__u_integrator__DOT__gear});
            last_rise_ = time_;
            ref_next_ = time_ + T_REF / 2;
        } else {
            // FALLING EDGE
            // Register writes are set up here for the next rising edge.
            dut_->clk_ref = 0;
            if (!writes_.empty()) {
                dut_->reg_addr = writes_.front().address;
                dut_->reg_wdata = writes_.front().data;
                dut_->reg_we = 1;
                writes_.pop_front();
            }
            settle();
            ref_next_ = time_ + T_REF / 2;
            if (gap_periods_ > 0) {
                gap_start_ = last_rise_;
                ref_next_ = last_rise_ + (gap_periods_ + gap_phase_) * T_REF;
                gap_end_ = ref_next_;
                gap_periods_ = 0;
            }
        }
    }

    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vbeaclk_ctrl> dut_;
    Ring ring_;
    double time_ = 0;
    double theta_ = 0.37;
    double frequency_ = 4e9;
    double ref_next_ = 0;
    double release_ = 0;
    double last_rise_ = 0;
    double gap_start_ = 0;
    double gap_end_ = 0;
    int gap_periods_ = 0;
    double gap_phase_ = 0;
    long mod_index_ = 0;
    long edges_ = 0;
    std::function<bool(long)> script_;
    int n_;
    std::deque<Write> writes_;
    std::vector<Cycle> trace_;
    std::mt19937 random_{SEED};
    std::normal_distribution<double> gauss_{0.0, 1.0};
    bool lor_ = false;
    bool lock_ = false;
    bool out_en_ = false;
    bool inj_en_ = false;
    bool trip_ = false;
    std::vector<double> lock_rises_;
    std::vector<double> lor_rises_;
    std::vector<double> out_en_rises_;
    std::vector<double> lock_with_lor_;
    std::vector<double> inj_en_falls_;
    std::vector<double> trips_;
};

// CHECK HELPERS

// Time of the first rising lock at or after from, or a negative number.
double lock_time(const Bench &bench, double from) {
    for (const Cycle &cycle : bench.trace())
        if (cycle.time >= from && cycle.lock) return cycle.time;
    return -1;
}

// Start of the lock that lasts to the end of the trace, or a negative number.
double final_lock(const Bench &bench) {
    const auto &trace = bench.trace();
    if (trace.empty() || !trace.back().lock) return -1;
    size_t i = trace.size() - 1;
    while (i > 0 && trace[i - 1].lock) --i;
    return trace[i].time;
}

// The gate is open only while lock is high, and never with the ring slipping.
bool gate_follows_lock(const Bench &bench, std::string &detail) {
    const auto &trace = bench.trace();
    for (size_t i = 1; i < trace.size(); ++i) {
        if (trace[i].out_en && !trace[i].lock && !trace[i - 1].lock) {
            detail = format("out_en open without lock at %.3f us", trace[i].time * 1e6);
            return false;
        }
        if (trace[i].out_en && trace[i].injected && std::fabs(trace[i].error) > 0.25) {
            detail = format("out_en open with a phase error of %.2f UI at %.3f us", trace[i].error,
                            trace[i].time * 1e6);
            return false;
        }
    }
    return true;
}

// Lock held from the given time to the end with no slip and the mean frequency on target.
bool holds_lock(const Bench &bench, double from, std::string &detail, bool gate = true) {
    double worst = 0;
    for (const Cycle &cycle : bench.trace()) {
        if (cycle.time < from) continue;
        if (!cycle.lock || (gate && !cycle.out_en)) {
            detail = format("lock or out_en low at %.3f us", cycle.time * 1e6);
            return false;
        }
        worst = std::max(worst, std::fabs(cycle.error));
    }
    double error = bench.frequency_error(from);
    detail = format("largest phase error %.3f UI, mean frequency error %.2f ppm", worst, error * 1e6);
    return worst < 0.25 && std::fabs(error) < 50e-6;
}

int band_nearest(const Ring &ring, int n) {
    int best = 0;
    for (int band = 1; band < 32; ++band)
        if (std::fabs(std::log(ring.frequency(band, 64) / (n * F_REF))) <
            std::fabs(std::log(ring.frequency(best, 64) / (n * F_REF))))
            best = band;
    return best;
}

// CASES

// Lock from reset, within the lock-time limit, and held.
void lock_from_reset(const std::string &name, const Ring &ring, int n, double run = 8e-6) {
    Bench bench(ring, n);
    bench.run_for(run);
    double locked = lock_time(bench, bench.release());
    double taken = locked - bench.release();
    check(name + "_lock_time", locked > 0 && taken <= LOCK_TIME_LIMIT,
          locked > 0 ? format("lock %.3f us after reset", taken * 1e6) : "no lock");
    if (locked > 0) std::printf("%s_time_us = %.3f\n", name.c_str(), taken * 1e6);
    std::string detail;
    bool held = locked > 0 && holds_lock(bench, locked + 2 * T_REF, detail);
    check(name + "_holds", held, detail.empty() ? "no lock" : detail);
    std::string gate = "out_en only with lock";
    check(name + "_gate", gate_follows_lock(bench, gate), gate);
}

// Band search ends on the nearest band at fine 64, within one count.
void band_end(const std::string &name, int band, double offset) {
    Ring ring = ring_at(16, band, offset);
    Bench bench(ring);
    bool started = bench.run_to([](const Cycle &cycle) { return cycle.inj_en; }, 6e-6);
    int chosen = bench.trace().back().band;
    int nearest = band_nearest(ring, 16);
    double target = 16 * F_REF;
    double miss_chosen = std::fabs(ring.frequency(chosen, 64) / target - 1);
    double miss_nearest = std::fabs(ring.frequency(nearest, 64) / target - 1);
    double count = 1.0 / (16 * 16);
    check(name + "_band", started && miss_chosen <= miss_nearest + count,
          format("band %.0f chosen, %.2f %% off; nearest %.0f, %.2f %% off", chosen, miss_chosen * 100, nearest,
                 miss_nearest * 100));
    bench.run_for(3e-6);
    double locked = lock_time(bench, bench.release());
    check(name + "_lock_time", locked > 0 && locked - bench.release() <= LOCK_TIME_LIMIT,
          locked > 0 ? format("lock %.3f us after reset", (locked - bench.release()) * 1e6) : "no lock");
}

// A target close above fine 64 reads on target at the first fine trial, so
// the first binary step clears fine[6] and the final count has to mend it.
void fine_wrong_first() {
    Ring ring = ring_at(16, 13, 0.0);
    ring.f_top *= 1.0 + 0.3 * FINE_LSB;
    Bench bench(ring);
    bool fine_started = bench.run_to([](const Cycle &cycle) { return cycle.fine != 64; }, 4e-6);
    int after_first = bench.trace().back().fine;
    double target_code = 64 + 0.3;
    check("fine_first_decision_wrong", fine_started && after_first < 64 && target_code > 64,
          format("fine %.0f after the first step, target code %.1f", after_first, target_code));
    bench.run_to([](const Cycle &cycle) { return cycle.inj_en; }, 4e-6);
    int searched = bench.trace().back().fine;
    double residual = std::fabs(searched - target_code) * FINE_LSB;
    check("fine_wrong_first_residual", residual <= SEARCH_RESIDUAL,
          format("search ends at fine %.0f for a target code of %.1f, %.2f %% off", searched, target_code,
                 residual * 100));
    bench.run_for(3e-6);
    double locked = lock_time(bench, bench.release());
    check("fine_wrong_first_lock_time", locked > 0 && locked - bench.release() <= LOCK_TIME_LIMIT,
          locked > 0 ? format("lock %.3f us after reset", (locked - bench.release()) * 1e6) : "no lock");
}

// Tracking from a preset code off target, in the test mode.
void ftl_start(const std::string &name, double offset, double lsb) {
    Ring ring = ring_at(16, 13, 0.0, lsb);
    Bench bench(ring);
    // preset code whose frequency is offset (fraction, positive fast) from target
    double code = 64 - offset / lsb;
    int fine = (int)std::floor(code);
    int fraction = (int)std::round((code - fine) * 32);
    if (fraction == 32) {
        ++fine;
        fraction = 0;
    }
    Vbeaclk_ctrl &dut = bench.dut();
    dut.rst_n = 0;
    dut.test_preset = 1;
    dut.test_band = 13;
    dut.test_fine = fine;
    dut.test_frac = fraction;
    dut.test_gear = 0;
    dut.test_gain = 9;
    dut.test_trim = bench.ring().trim_reset;
    dut.test_out_en = 0;
    dut.eval();
    bench.run_for(3 * T_REF);
    bench.release_reset();
    double start = bench.time();
    bench.run_for(6e-6);
    double locked = lock_time(bench, start);
    std::string detail;
    bool held = locked > 0 && holds_lock(bench, locked + 2 * T_REF, detail, false);
    check(name, locked > 0 && locked - start <= 3e-6 && held,
          locked > 0 ? format("lock %.3f us after the start; ", (locked - start) * 1e6) + detail : "no lock");
}

// Loss of reference at a point of the start-up, and its return.
// where: 2 band search, 3 fine search, 4 FTL hold, 5 lock detection, 6 in lock.
void lost_reference(const std::string &name, int where, int periods, double phase) {
    Ring ring = ring_at(16, 13, 0.2);
    Bench bench(ring);
    bool reached = true;
    switch (where) {
        case 2:
            bench.run_for(150 * T_REF);
            break;
        case 3:
            reached = bench.run_to([](const Cycle &cycle) { return cycle.fine != 64; }, 5e-6);
            bench.run_for(50 * T_REF);
            break;
        case 4:
            reached = bench.run_to([](const Cycle &cycle) { return cycle.inj_en; }, 6e-6);
            bench.run_for(8 * T_REF);
            break;
        case 5:
            reached = bench.run_to([](const Cycle &cycle) { return cycle.inj_en; }, 6e-6);
            bench.run_for(50 * T_REF);
            reached = reached && !bench.trace().back().lock;
            break;
        default:
            reached = bench.run_to([](const Cycle &cycle) { return cycle.lock; }, 6e-6);
            bench.run_for(100 * T_REF);
            break;
    }
    bench.stop_reference(periods, phase);
    bench.run_for((periods + 2) * T_REF);
    double returned = bench.gap_end();
    bench.run_for(7e-6);

    // flag
    std::string detail;
    bool ok = reached;
    if (!reached) detail = "the stop point was not reached; ";
    double flagged = -1;
    for (double time : bench.lor_rises())
        if (time > bench.gap_start()) {
            flagged = time;
            break;
        }
    double latency = (flagged - bench.gap_start()) / T_REF;
    bool must_flag = periods > (int)LOR_LIMIT_PERIODS;
    if (flagged > 0 && latency > LOR_LIMIT_PERIODS) {
        ok = false;
        detail += format("lor %.2f periods after the last edge; ", latency);
    } else if (flagged < 0 && must_flag) {
        ok = false;
        detail += "no lor; ";
    } else if (flagged > 0) {
        detail += format("lor %.2f periods after the last edge; ", latency);
    } else {
        detail += "no lor; ";
    }
    if (!bench.lock_with_lor().empty()) {
        ok = false;
        detail += format("lock or out_en high beside lor at %.3f us; ", bench.lock_with_lor().front() * 1e6);
    }

    // restart path
    // Codes valid only after a lock: tracking again with the held codes, otherwise a new search.
    if (flagged > 0) {
        bool searched = false;
        for (const Cycle &cycle : bench.trace())
            if (cycle.time > returned && cycle.time < returned + 400 * T_REF && cycle.state == ST_SEARCH)
                searched = true;
        bool expected = where != 6;
        if (searched != expected) {
            ok = false;
            detail += searched ? "band search after a loss in lock; " : "no band search after a loss before lock; ";
        }
    }

    // a lock that lasts, and the gate only with a new lock after lor
    double locked = final_lock(bench);
    if (locked < 0 || locked - returned > LOCK_TIME_LIMIT) {
        ok = false;
        detail += locked < 0 ? "no lock at the end" : format("lock from %.3f us after the return", (locked - returned) * 1e6);
    } else {
        detail += format("lock from %.3f us after the return", std::max(0.0, locked - returned) * 1e6);
        std::string held;
        if (!holds_lock(bench, std::max(locked, returned) + 2 * T_REF, held)) {
            ok = false;
            detail += "; " + held;
        }
    }
    if (flagged > 0)
        for (double time : bench.out_en_rises()) {
            if (time < flagged) continue;
            bool relocked = false;
            for (double rise : bench.lock_rises()) relocked = relocked || (rise > flagged && rise <= time);
            if (!relocked) {
                ok = false;
                detail += format("; out_en reopened at %.3f us without a new lock", time * 1e6);
                break;
            }
        }
    std::string gate = "";
    if (!gate_follows_lock(bench, gate)) {
        ok = false;
        detail += "; " + gate;
    }
    check(name, ok, detail);
}

// NDIV written in the band search, then the reference lost and returned.
void ndiv_then_lost() {
    Ring ring = ring_at(18, 12, 0.2);
    Bench bench(ring);
    bench.run_for(200 * T_REF);
    bench.write(NDIV, 18);
    bench.set_n(18);
    bench.run_for(200 * T_REF);
    bench.stop_reference(20, 0.5);
    bench.run_for(22 * T_REF);
    double returned = bench.gap_end();
    bench.run_for(7e-6);
    bool flagged = !bench.lor_rises().empty();
    double locked = lock_time(bench, returned + T_REF);
    std::string detail;
    bool held = locked > 0 && holds_lock(bench, locked + 2 * T_REF, detail);
    check("ndiv_write_then_lost_reference",
          flagged && locked > 0 && locked - returned <= LOCK_TIME_LIMIT && held && bench.read(NDIV) == 18,
          format("lor %.0f, NDIV reads %.0f, ", flagged, bench.read(NDIV)) +
              (locked > 0 ? format("lock at N = 18 %.3f us after the return; ", (locked - returned) * 1e6) + detail
                          : "no lock"));
}

// Refused NDIV values while locked: cfg_err, old N kept, no restart.
void ndiv_refused() {
    Ring ring = ring_at(16, 13, 0.2);
    Bench bench(ring);
    bench.run_to([](const Cycle &cycle) { return cycle.lock; }, 6e-6);
    bench.run_for(50 * T_REF);
    for (int value : {13, 19, 0, 31}) {
        double from = bench.time();
        bench.write(NDIV, value);
        bench.run_for(100 * T_REF);
        int status = bench.read(STATUS);
        int ndiv = bench.read(NDIV);
        std::string detail;
        bool held = holds_lock(bench, from, detail);
        check(format("ndiv_refused_%.0f", value), (status & 0x08) && ndiv == 16 && held,
              format("cfg_err %.0f, NDIV reads %.0f, ", (status >> 3) & 1, ndiv) + detail);
    }
}

// A target outside every band: cal_fail, gate closed, codes frozen, no lock.
void calibration_fails(const std::string &name, double f_top) {
    Ring ring;
    ring.f_top = f_top;
    Bench bench(ring);
    bool failed = bench.run_to([](const Cycle &cycle) { return cycle.cal_fail; }, 8e-6);
    double at = bench.time();
    bench.run_for(3e-6);
    bool frozen = true;
    bool lock = false;
    bool gate = false;
    int band = bench.trace().back().band;
    int fine = bench.trace().back().fine;
    for (const Cycle &cycle : bench.trace()) {
        lock = lock || cycle.lock;
        gate = gate || cycle.out_en;
        if (cycle.time > at + 10 * T_REF && (cycle.band != band || cycle.fine != fine || !cycle.cal_fail))
            frozen = false;
    }
    int status = bench.read(STATUS);
    check(name, failed && frozen && !lock && !gate && (status & 0x04),
          format("cal_fail %.0f at %.3f us, codes frozen %.0f, lock seen %.0f", failed, (at - bench.release()) * 1e6,
                 frozen, lock) +
              format(", gate opened %.0f, band %.0f, fine %.0f", gate, band, fine));
}

// A ring that drifts past the fine range while locked: cal_fail once the code
// has sat on its rail for 64 cycles, then the gate closes and the codes freeze.
// The reset gain at M = 4 follows a drift of 12 % in 300 us, about half its
// slew.
void fine_rail() {
    Ring ring = ring_at(16, 13, 0.1);
    Bench bench(ring);
    bench.run_to([](const Cycle &cycle) { return cycle.lock; }, 6e-6);
    bench.write(SKIP, 1);
    bench.run_for(50 * T_REF);
    double from = bench.time();
    bool failed = false;
    for (int i = 0; i < 75000 && !failed; ++i) {
        bench.drift(1.0 + 0.12 / 75000);
        bench.run_for(T_REF);
        failed = bench.trace().back().cal_fail;
    }
    failed = failed || bench.run_to([](const Cycle &cycle) { return cycle.cal_fail; }, 2e-6);
    double at = bench.time();
    bench.run_for(2e-6);
    const Cycle &last = bench.trace().back();
    bool closed = true;
    bool frozen = true;
    for (const Cycle &cycle : bench.trace())
        if (cycle.time > at + 10 * T_REF) {
            closed = closed && !cycle.out_en && !cycle.lock;
            frozen = frozen && cycle.band == last.band && cycle.fine == last.fine && cycle.cal_fail;
        }
    check("cal_fail_fine_rail_in_tracking", failed && closed && frozen && last.fine == 127,
          format("cal_fail %.0f at %.3f us into the drift, gate closed %.0f, codes frozen %.0f", failed,
                 (at - from) * 1e6, closed, frozen) +
              format(" at fine %.0f", last.fine));
}

// With the detector's sign inverted the FTL runs away, and lock must never assert.
void inverted_detector(const std::string &name, int n) {
    Ring ring = ring_at(n, 13, 0.2);
    ring.detector_inverted = true;
    Bench bench(ring, n);
    bench.run_for(16e-6);
    bool lock = false;
    bool gate = false;
    for (const Cycle &cycle : bench.trace()) {
        lock = lock || cycle.lock;
        gate = gate || cycle.out_en;
    }
    check(name, !lock && !gate, format("lock seen %.0f, gate opened %.0f in 16 us", lock, gate));
}

// With band3 and band4 exchanged in the ring the bands leave a gap that the
// fine range cannot bridge (physical bands 19 and 20 at this step). A target
// in it must give no lock, a closed gate and cal_fail.
void swapped_band_bits(const std::string &name, int band, double offset) {
    Ring ring = ring_at(16, band, offset);
    ring.band_bits_swapped = true;
    Bench bench(ring);
    bench.run_for(16e-6);
    bool lock = false;
    bool gate = false;
    bool failed = false;
    for (const Cycle &cycle : bench.trace()) {
        lock = lock || cycle.lock;
        gate = gate || cycle.out_en;
        failed = failed || cycle.cal_fail;
    }
    check(name, !lock && !gate && failed,
          format("lock seen %.0f, gate opened %.0f, cal_fail %.0f in 16 us", lock, gate, failed) +
              format(", last band %.0f and fine %.0f", bench.trace().back().band, bench.trace().back().fine));
}

// CTRL.restart closes the gate and searches again.
void register_restart() {
    Ring ring = ring_at(16, 13, -0.2);
    Bench bench(ring);
    bench.run_to([](const Cycle &cycle) { return cycle.lock; }, 6e-6);
    bench.run_for(50 * T_REF);
    double from = bench.time();
    bench.write(CTRL, 0x03);
    bench.run_for(20 * T_REF);
    // The search's first step may already be decided 20 cycles on, so band 16 is looked for
    // from the write on.
    bool searched = false;
    for (const Cycle &cycle : bench.trace())
        searched = searched || (cycle.time > from && cycle.state == ST_SEARCH && cycle.band == 16);
    bool closed = !bench.trace().back().lock && !bench.trace().back().out_en && searched;
    bench.run_for(6e-6);
    double locked = lock_time(bench, from + 20 * T_REF);
    std::string detail;
    bool held = locked > 0 && holds_lock(bench, locked + 2 * T_REF, detail);
    check("register_restart", closed && locked > 0 && locked - from <= LOCK_TIME_LIMIT && held,
          format("gate closed and band 16 after the write %.0f, ", closed) +
              (locked > 0 ? format("lock %.3f us after the write; ", (locked - from) * 1e6) + detail : "no lock"));
}

// Freeze, overrides and plain registers while locked.
void register_controls() {
    Ring ring = ring_at(16, 13, 0.1);
    Bench bench(ring);
    bench.run_to([](const Cycle &cycle) { return cycle.lock; }, 6e-6);
    bench.run_for(50 * T_REF);

    // freeze
    bench.write(CTRL, 0x05);
    bench.run_for(4 * T_REF);
    int frozen = bench.read(FINE);
    bool constant = true;
    for (int i = 0; i < 100; ++i) {
        bench.run_for(T_REF);
        constant = constant && bench.read(FINE) == frozen;
    }
    bench.write(CTRL, 0x01);
    bench.run_for(4 * T_REF);
    check("register_ftl_freeze", constant && bench.trace().back().lock,
          format("FINE held at %.0f for 100 cycles %.0f, lock %.0f", frozen, constant, bench.trace().back().lock));

    // plain registers
    bench.write(GAIN, GAIN_SLOWEST);
    bench.write(PW_TRIM, 3);
    bench.run_for(4 * T_REF);
    bool plain = bench.read(GAIN) == GAIN_SLOWEST && bench.read(PW_TRIM) == 3 && bench.dut().pw == 3;
    check("register_gain_and_pw_trim", plain,
          format("GAIN %.0f, PW_TRIM %.0f, pw %.0f", bench.read(GAIN), bench.read(PW_TRIM), bench.dut().pw));

    // overrides reach the codes
    bench.write(BAND_OVR, 0x80 | 5);
    bench.write(FINE_OVR, 0x80 | 40);
    bench.run_for(10 * T_REF);
    int band = bench.dut().band;
    int fine = bench.dut().fine;
    bench.write(BAND_OVR, 0);
    bench.write(FINE_OVR, 0);
    bench.run_for(10 * T_REF);
    check("register_overrides", band == 5 && fine == 40 && bench.read(BAND) == 13,
          format("band %.0f and fine %.0f with overrides, BAND reads %.0f after", band, fine, bench.read(BAND)));
}

// Skipped edges in a stretch of the trace, as edge counts, and the largest and
// smallest spacing between them.
std::vector<long> skipped_edges(const Bench &bench, double from, double to) {
    std::vector<long> skipped;
    for (const Cycle &cycle : bench.trace())
        if (cycle.time >= from && cycle.time < to && !cycle.injected) skipped.push_back(cycle.edge);
    return skipped;
}

bool evenly_spaced(const std::vector<long> &skipped, long period) {
    if (skipped.size() < 3) return false;
    for (size_t i = 1; i < skipped.size(); ++i)
        if (skipped[i] - skipped[i - 1] != period) return false;
    return true;
}

// Mean strobe position against the ring's locked phase at the ordinary
// decisions of a stretch of the trace, in seconds: the balance of the trim
// code plus the ring's phase before the injection. The edges of the skip
// pattern (the skipped edge and the gap decision) are left out.
double trim_residual(const std::vector<Cycle> &trace, const Ring &ring, double from, int &low, int &high) {
    double sum = 0;
    int count = 0;
    low = TRIM_TOP;
    high = 0;
    for (size_t i = 1; i < trace.size(); ++i) {
        const Cycle &cycle = trace[i];
        if (cycle.time < from || !cycle.injected || !trace[i - 1].injected) continue;
        sum += ring.balance(cycle.trim) + cycle.error / ring.frequency(cycle.band, cycle.fine);
        ++count;
        low = std::min(low, cycle.trim);
        high = std::max(high, cycle.trim);
    }
    return count ? sum / count : 1.0;
}

double trim_residual(const Bench &bench, double from, int &low, int &high) {
    return trim_residual(bench.trace(), bench.ring(), from, low, high);
}

// Known answers of the two trace measurements. The residual of a trace whose
// ordinary edges sit 2.48 ps on one side of the strobe must read +2.48 ps and
// not its negative or double, the skipped edge and the gap decision must not
// count, and an empty trace must read as a failure.
void measurement_known_answers() {
    Ring ring = ring_at(16, 13, 0.0);
    ring.strobe_offset = 2e-12;
    ring.trim_reset = 38;
    double period = 1.0 / ring.frequency(13, 64);
    auto cycle = [&](double time, bool injected, double error_s) {
        return Cycle{time, 13, 64, 40, injected, injected, false, false, false, false, ST_TRACK, error_s / period, 0, 0};
    };
    std::vector<Cycle> trace = {cycle(0, true, 0), cycle(4e-9, true, -1e-12), cycle(8e-9, false, 30e-12),
                                cycle(12e-9, true, -25e-12), cycle(16e-9, true, -1e-12)};
    int low = 0;
    int high = 0;
    double residual = trim_residual(trace, ring, 0, low, high);
    double empty = trim_residual(std::vector<Cycle>{}, ring, 0, low, high);
    check("harness_trim_residual_known_answer", std::fabs(residual - 2.48e-12) < 0.01e-12 && empty >= 1.0,
          format("%.3f ps for 2.48 ps, empty trace %.0f s", residual * 1e12, empty));
    bool spaced = evenly_spaced({2, 6, 10, 14}, 4) && !evenly_spaced({2, 6, 11, 14}, 4) &&
                  !evenly_spaced({2, 6, 10, 14}, 16) && !evenly_spaced({2, 6}, 4);
    check("harness_skip_spacing_known_answer", spaced, format("evenly spaced test %.0f", spaced));
}

// Trim calibration from reset with the detector's balance off the neutral
// point at the reset code: lock within the limit and held, and the trim's mean
// residual against the ring's locked phase within 1 ps over the last 2 us.
void trim_calibration(const std::string &name, int n, int band, double offset) {
    Ring ring = ring_at(n, band, 0.2);
    ring.strobe_offset = offset;
    Bench bench(ring, n);
    bench.run_for(9e-6);
    double locked = lock_time(bench, bench.release());
    double taken = locked - bench.release();
    std::string detail;
    bool held = locked > 0 && holds_lock(bench, locked + 2 * T_REF, detail);
    int low = 0;
    int high = 0;
    double residual = trim_residual(bench, bench.time() - 2e-6, low, high);
    int nearest = (int)std::lround(bench.ring().trim_reset - offset / ring.trim_step);
    check(name, locked > 0 && taken <= LOCK_TIME_LIMIT && held && std::fabs(residual) <= TRIM_RESIDUAL_LIMIT,
          (locked > 0 ? format("lock %.3f us after reset; ", taken * 1e6) : std::string("no lock; ")) + detail +
              format("; trim %.0f to %.0f in the last 2 us against %.0f nearest, mean residual %.2f ps", low, high,
                     nearest, residual * 1e12));
    if (locked > 0) std::printf("%s_time_us = %.3f\n", name.c_str(), taken * 1e6);
    std::printf("%s_residual_ps = %.3f\n", name.c_str(), residual * 1e12);
}

// The trim follows a step of the balance in lock, as a temperature change would give.
void offset_tracking(double offset, double step) {
    Ring ring = ring_at(16, 13, 0.2);
    ring.strobe_offset = offset;
    Bench bench(ring);
    bool locked = bench.run_to([](const Cycle &cycle) { return cycle.lock; }, 7e-6);
    bench.run_for(1e-6);
    bench.move_strobe(step);
    bench.run_for(8e-6);
    int low = 0;
    int high = 0;
    double residual = trim_residual(bench, bench.time() - 2e-6, low, high);
    std::string detail;
    bool held = locked && holds_lock(bench, bench.time() - 2e-6, detail);
    check("offset_tracking_step", locked && held && std::fabs(residual) <= TRIM_RESIDUAL_LIMIT,
          (locked ? std::string("") : std::string("no lock; ")) + detail +
              format("; trim %.0f to %.0f leaves %.2f ps after a %.1f ps step", low, high, residual * 1e12,
                     step * 1e12));
}

// A temperature ramp drifts the free-running ring by 1 % in 20 us at M = 16,
// 2.7 times the fastest drift of the ramp row at ff. The FTL follows with its
// steps nearly all one way, and lock and the gate must hold, since the ring
// keeps its lock point.
void lock_held_through_frequency_ramp(double change, double duration) {
    Ring ring = ring_at(16, 13, 0.2);
    Bench bench(ring);
    bool locked = bench.run_to([](const Cycle &cycle) { return cycle.lock; }, 7e-6);
    bench.run_for(2e-6);
    double from = bench.time();
    int before = bench.trace().back().fine;
    int steps = static_cast<int>(duration / 0.1e-6);
    for (int k = 0; k < steps; ++k) {
        bench.drift(1.0 + change / steps);
        bench.run_for(0.1e-6);
    }
    int after = bench.trace().back().fine;
    std::string detail;
    bool held = locked && holds_lock(bench, from, detail);
    check("lock_held_through_frequency_ramp", held && after - before >= 5,
          (locked ? detail : std::string("no lock")) + format("; fine %.0f to %.0f", before, after));
}

// A strobe step that the trim's last gear needs over 30 ordinary decisions to
// follow leans them all one way, while the ring keeps its lock point. Lock and
// the gate must hold through it.
void lock_held_through_strobe_step(double step) {
    Ring ring = ring_at(16, 13, 0.2);
    Bench bench(ring);
    bool locked = bench.run_to([](const Cycle &cycle) { return cycle.lock; }, 7e-6);
    bench.run_for(1e-6);
    int before = bench.trace().back().trim;
    double from = bench.time();
    bench.move_strobe(step);
    bench.run_for(4e-6);
    int after = bench.trace().back().trim;
    std::string detail;
    bool held = locked && holds_lock(bench, from, detail);
    check("lock_held_through_strobe_step", held && std::abs(after - before) >= 15,
          (locked ? detail : std::string("no lock")) + format("; trim %.0f to %.0f", before, after));
}

// A balance beyond the trim range: cal_fail with its own STATUS bit, gate
// closed, no lock, trim on its rail.
void offset_beyond_trim(const std::string &name, double offset) {
    Ring ring = ring_at(16, 13, 0.2);
    ring.strobe_offset = offset;
    Bench bench(ring);
    bool failed = bench.run_to([](const Cycle &cycle) { return cycle.cal_fail; }, 9e-6);
    bench.run_for(2e-6);
    bool lock = false;
    bool gate = false;
    for (const Cycle &cycle : bench.trace()) {
        lock = lock || cycle.lock;
        gate = gate || cycle.out_en;
    }
    int trim = bench.trace().back().trim;
    bool rail = offset > 0 ? trim == 0 : trim == TRIM_TOP;
    int status = bench.read(STATUS);
    check(name, failed && !lock && !gate && rail && (status & 0x04) && (status & 0x80) && bench.trace().back().cal_fail,
          format("cal_fail %.0f, lock seen %.0f, gate opened %.0f, trim %.0f", failed, lock, gate, trim) +
              format(", STATUS cal_fail %.0f and trim %.0f", (status >> 2) & 1, (status >> 7) & 1));
}

// cal_fail from the band search leaves the trim's STATUS bit low.
void trim_bit_only_for_trim() {
    Ring ring;
    ring.f_top = 16 * F_REF * 0.80;
    Bench bench(ring);
    bool failed = bench.run_to([](const Cycle &cycle) { return cycle.cal_fail; }, 8e-6);
    bench.run_for(10 * T_REF);
    int status = bench.read(STATUS);
    check("status_trim_bit_low_on_band_fail", failed && (status & 0x04) && !(status & 0x80),
          format("cal_fail %.0f, STATUS %.0f", failed, status));
}

// The trim override reaches the code and reads back, the trim loop holds under
// it, and the skip pattern runs on.
void trim_override() {
    Ring ring = ring_at(16, 13, 0.1);
    Bench bench(ring);
    bench.run_for(3 * T_REF);
    bench.write(TRIM_OVR, 0x80 | 40);
    bench.run_to([](const Cycle &cycle) { return cycle.state == ST_TRACK; }, 6e-6);
    double tracking = bench.time();
    bench.run_for(1e-6);
    int forced = bench.dut().trim;
    int readback = bench.read(TRIM_OVR);
    int live = bench.read(TRIM);
    bool constant = true;
    for (const Cycle &cycle : bench.trace())
        if (cycle.time > bench.release() + 10 * T_REF) constant = constant && cycle.trim == 40;
    auto skipped = skipped_edges(bench, tracking + 4 * T_REF, bench.time());
    bench.write(TRIM_OVR, 0);
    bench.run_for(4 * T_REF);
    check("register_trim_override", forced == 40 && live == 40 && readback == (0x80 | 40) && constant &&
                                        evenly_spaced(skipped, 4),
          format("trim %.0f, TRIM reads %.0f, TRIM_OVR reads %.0f, held %.0f", forced, live, readback, constant) +
              format(", %.0f edges skipped in the first us of tracking", skipped.size()));
}

// The skip pattern: one edge in four until lock, one in sixteen in lock, and
// one in four again after SKIP selects M = 4.
void skip_periods() {
    Ring ring = ring_at(16, 13, 0.2);
    ring.strobe_offset = 13e-12;
    Bench bench(ring);
    bool locked = bench.run_to([](const Cycle &cycle) { return cycle.lock; }, 7e-6);
    double at = bench.time();
    bench.run_for(2e-6);
    double tracking = at;
    for (const Cycle &cycle : bench.trace())
        if (cycle.time > bench.release() && cycle.state == ST_TRACK) {
            tracking = cycle.time;
            break;
        }
    auto before = skipped_edges(bench, tracking + 4 * T_REF, at - 8 * T_REF);
    auto during = skipped_edges(bench, at + 20 * T_REF, bench.time());
    bench.write(SKIP, 1);
    bench.run_for(20 * T_REF);
    double from = bench.time();
    bench.run_for(1e-6);
    auto after = skipped_edges(bench, from, bench.time());
    std::string detail;
    bool held = locked && holds_lock(bench, at + 2 * T_REF, detail);
    check("skip_period_4_until_lock", locked && evenly_spaced(before, 4),
          format("%.0f edges skipped in the us before lock", before.size()));
    check("skip_period_16_in_lock", locked && evenly_spaced(during, 16),
          format("%.0f edges skipped in 2 us of lock", during.size()));
    check("skip_register_selects_4", locked && evenly_spaced(after, 4) && bench.read(SKIP) == 1 && held,
          format("%.0f edges skipped in 1 us, SKIP reads %.0f; ", after.size(), bench.read(SKIP)) + detail);
    bench.write(SKIP, 3);
    bench.run_for(4 * T_REF);
    check("skip_register_refuses_3", bench.read(SKIP) == 1 && (bench.read(STATUS) & 0x08),
          format("SKIP reads %.0f, cfg_err %.0f", bench.read(SKIP), (bench.read(STATUS) >> 3) & 1));
}

// Lock held over 20 us at M = 16, with no drop.
void lock_held_long() {
    Ring ring = ring_at(16, 13, -0.2);
    ring.strobe_offset = 20e-12;
    Bench bench(ring);
    bool locked = bench.run_to([](const Cycle &cycle) { return cycle.lock; }, 7e-6);
    double from = bench.time() + 2 * T_REF;
    bench.run_for(20e-6);
    std::string detail;
    bool held = locked && holds_lock(bench, from, detail);
    int low = 0;
    int high = 0;
    double residual = trim_residual(bench, bench.time() - 2e-6, low, high);
    check("lock_held_20us_m16", held && std::fabs(residual) <= TRIM_RESIDUAL_LIMIT,
          (locked ? detail : std::string("no lock")) + format("; trim residual %.2f ps", residual * 1e12));
}

// In test mode, with decisions from a script, a gap decision that differs from
// the ordinary decision before it steps the fine code the right way, and one
// that agrees with it does not. The skipped edges are the 2nd, 6th, 10th and
// so on after rst_n rises, and the gap decisions those of the edges after them.
void gap_decision(const std::string &name, bool gap_early, bool ordinary_early, int expected) {
    Ring ring = ring_at(16, 13, 0.0);
    Bench bench(ring);
    Vbeaclk_ctrl &dut = bench.dut();
    dut.rst_n = 0;
    dut.test_preset = 1;
    dut.test_band = 13;
    dut.test_fine = 64;
    dut.test_frac = 16;
    dut.test_gear = 3;
    dut.test_gain = 3;             // one LSB a step at M = 4
    dut.test_trim = bench.ring().trim_reset;
    dut.test_out_en = 0;
    dut.eval();
    bench.run_for(3 * T_REF);
    bench.script([gap_early, ordinary_early](long edge) { return edge % 4 == 3 ? gap_early : ordinary_early; });
    bench.release_reset();
    double start = bench.time();
    bench.run_for(12 * T_REF);
    int first = bench.read(FINE);
    bench.run_for(16 * T_REF);
    int moved = bench.read(FINE) - first;
    auto skipped = skipped_edges(bench, start, bench.time());
    bool phase = skipped.size() >= 6 && skipped.front() == 2 && evenly_spaced(skipped, 4);
    std::string edges;
    for (long edge : skipped) edges += format(" %.0f", edge);
    check(name, moved == expected && phase,
          format("FINE moved %.0f in 16 cycles (%.0f expected), skipped edges", moved, expected) + edges);
}

// A start in test mode as in the transistor settling run: the ring slow and
// the strobe's null well below the preset code. The trim must show the preset
// from reset on, hold it while the FTL is in its 1/4 LSB gear, and only then
// move towards the null. It may move away from the null by two first-gear
// steps at most, since the FTL's first gear leaves the locked phase swinging
// by about 0.05 UI when it shifts.
void trim_waits_for_pull_in(const std::string &name, double offset, int preset) {
    Ring ring = ring_at(16, 13, 0.0, FINE_LSB_TT);
    ring.strobe_offset = 13 * TRIM_STEP;
    Bench bench(ring);
    ring.trim_reset = bench.ring().trim_reset;
    double code = 64 - offset / FINE_LSB_TT;
    int fine = (int)std::floor(code);
    Vbeaclk_ctrl &dut = bench.dut();
    dut.rst_n = 0;
    dut.test_preset = 1;
    dut.test_band = 13;
    dut.test_fine = fine;
    dut.test_frac = (int)std::lround((code - fine) * 32) & 31;
    dut.test_gear = 0;
    dut.test_gain = 9;
    dut.test_trim = preset;
    dut.test_out_en = 0;
    dut.eval();
    size_t from = bench.trace().size();
    bench.run_for(3 * T_REF);
    bench.release_reset();
    double start = bench.time();
    bench.run_for(6e-6);

    // preset on the output from reset, as band and fine
    const auto &trace = bench.trace();
    bool shown = trace.size() > from + 12;
    int first = shown ? trace[from].trim : -1;
    for (size_t i = from; shown && i < from + 12; ++i) shown = trace[i].trim == preset;
    check(name + "_preset_from_reset", shown,
          format("trim %.0f at the first edge in test mode, preset %.0f held %.0f over 12 cycles", first, preset, shown));

    // preset through the 1/4 LSB gear
    size_t left = trace.size();
    for (size_t i = from; i < trace.size(); ++i)
        if (trace[i].time > start && trace[i].ftl_gear != 0) {
            left = i;
            break;
        }
    bool held = left < trace.size();
    for (size_t i = from; i < left; ++i) held = held && trace[i].trim == preset;
    int null_code = (int)std::lround(ring.trim_reset - ring.strobe_offset / ring.trim_step);
    bool downward = null_code < preset;
    int away = 0;
    for (size_t i = from; i < trace.size(); ++i)
        away = std::max(away, downward ? trace[i].trim - preset : preset - trace[i].trim);
    double gear_left = left < trace.size() ? (trace[left].time - start) / T_REF : -1;
    check(name + "_holds_in_first_gear", held && away <= 4,
          format("preset %.0f held %.0f until the FTL left its first gear %.0f cycles after the start, ", preset, held,
                 gear_left) +
              format("largest move away from the null at %.0f: %.0f codes", null_code, away));

    // then moves to the null and locks
    double locked = lock_time(bench, start);
    std::string detail;
    bool lasting = locked > 0 && holds_lock(bench, locked + 2 * T_REF, detail, false);
    int low = 0;
    int high = 0;
    double residual = trim_residual(bench, bench.time() - 2e-6, low, high);
    check(name + "_moves_after", lasting && locked - start <= 3e-6 && std::fabs(residual) <= TRIM_RESIDUAL_LIMIT,
          (locked > 0 ? format("lock %.3f us after the start; ", (locked - start) * 1e6) : std::string("no lock; ")) +
              detail + format("; trim %.0f to %.0f in the last 2 us, mean residual %.2f ps", low, high,
                              residual * 1e12));
}

// CTRL.ftl_freeze holds both the fine code and the trim, and tracking resumes after it.
void ftl_freeze() {
    Ring ring = ring_at(16, 13, 0.1);
    ring.strobe_offset = 13e-12;
    Bench bench(ring);
    bool locked = bench.run_to([](const Cycle &cycle) { return cycle.lock; }, 7e-6);
    bench.run_for(50 * T_REF);
    bench.write(CTRL, 0x05);
    bench.run_for(4 * T_REF);
    int fine = bench.read(FINE);
    int trim = bench.read(TRIM);
    bench.move_strobe(3e-12);      // would move the trim if it ran
    bool constant = true;
    for (int i = 0; i < 200; ++i) {
        bench.run_for(T_REF);
        constant = constant && bench.read(FINE) == fine && bench.read(TRIM) == trim;
    }
    bench.write(CTRL, 0x01);
    bench.run_for(2e-6);
    bool resumed = bench.read(TRIM) != trim;
    check("register_ftl_freeze_holds_both", locked && constant && resumed,
          format("FINE %.0f and TRIM %.0f held for 200 cycles %.0f, trim moved after release %.0f", fine, trim,
                 constant, resumed));
}

// INJECTION WATCHDOG
// The ring of ring_at(n, band_for(n), ...) runs near N times the reference at fine 64.
int band_for(int n) { return 2 * n - 19; }

constexpr int PH_PICK = 2;             // cal_search phases
constexpr int PH_FINE = 3;
constexpr int BLOCKED_EDGES = 4;       // returned edges that meet no injection

// Run to the edge after the next skipped one, the gap decision's edge, so
// that the edge after it injects.
bool to_gap_edge(Bench &bench) {
    for (int i = 0; i < 40; ++i) {
        bench.run_edges(1);
        if (!bench.trace().back().injected) {
            bench.run_edges(1);
            return true;
        }
    }
    return false;
}

size_t entry_at(const Bench &bench, double time) {
    const auto &trace = bench.trace();
    size_t i = 0;
    while (i < trace.size() && trace[i].time < time - 1e-12) ++i;
    return i;
}

// Relock after a loss: the gate reopens only after a lock that rose after the
// last edge before the loss, and a lock from within the limit of the return
// lasts to the end.
bool relocks(const Bench &bench, double returned, std::string &detail) {
    bool ok = true;
    for (double time : bench.out_en_rises()) {
        if (time < bench.gap_start()) continue;
        bool relocked = false;
        for (double rise : bench.lock_rises()) relocked = relocked || (rise > bench.gap_start() && rise <= time);
        if (!relocked) {
            ok = false;
            detail += format("out_en reopened at %.3f us without a new lock; ", time * 1e6);
            break;
        }
    }
    double locked = final_lock(bench);
    if (locked < 0 || locked - returned > LOCK_TIME_LIMIT) {
        ok = false;
        detail += locked < 0 ? "no lock at the end" : format("lock from %.3f us after the return", (locked - returned) * 1e6);
    } else {
        detail += format("lock from %.3f us after the return", std::max(0.0, locked - returned) * 1e6);
        std::string held;
        if (!holds_lock(bench, std::max(locked, returned) + 2 * T_REF, held)) {
            ok = false;
            detail += "; " + held;
        }
    }
    std::string gate;
    if (!gate_follows_lock(bench, gate)) {
        ok = false;
        detail += "; " + gate;
    }
    return ok;
}

// The reference stops in lock after the gap decision's edge, misses edges and
// returns ui ring periods late. Injection must be off and the gate closed when
// it returns, injection must stay off for four returned edges, and the gate
// must wait for a new lock. The overdue event is the fall of inj_en, which is
// high for the first missing edge.
void late_return(int n, int missed, double ui) {
    std::string name = format("return_n%.0f_missed_%.0f", n, missed);
    Ring ring = ring_at(n, band_for(n), 0.2);
    Bench bench(ring, n);
    bool locked = bench.run_to([](const Cycle &cycle) { return cycle.lock; }, 7e-6);
    bench.run_for(100 * T_REF);
    locked = locked && bench.trace().back().lock && to_gap_edge(bench);
    bench.stop_reference(missed + 1, ui / n);
    bench.run_for((missed + 2) * T_REF);
    double returned = bench.gap_end();
    bench.run_for(7e-6);

    double trip = -1;
    for (double time : bench.inj_en_falls())
        if (time > bench.gap_start() + 0.5 * T_REF + 1e-12 && time < returned) {
            trip = time;
            break;
        }
    double periods = trip > 0 ? (trip - bench.gap_start()) / T_REF : -1;
    if (trip > 0) std::printf("watchdog_trip_n%d_missed_%d_periods = %.3f\n", n, missed, periods);

    const auto &trace = bench.trace();
    size_t first = entry_at(bench, returned);
    bool seen = first + BLOCKED_EDGES + 2 <= trace.size();
    int injected = 0;
    for (size_t k = 0; seen && k < BLOCKED_EDGES; ++k) injected += trace[first + k].injected;
    int back = -1;
    for (size_t k = BLOCKED_EDGES; seen && k < BLOCKED_EDGES + 2; ++k)
        if (trace[first + k].injected) {
            back = k + 1;
            break;
        }
    bool gate = seen && (trace[first].out_en || trace[first].lock);
    std::string detail = locked ? "" : "no lock before the stop; ";
    detail += trip > 0 ? format("overdue %.3f periods after the last edge; ", periods) : "no overdue event before the return; ";
    check(name + "_blocked", locked && seen && injected == 0 && !gate && back > 0,
          detail + format("returned edges 1 to 4 injected %.0f, gate or lock open at the return %.0f, ", injected, gate) +
              format("injection back at returned edge %.0f", back));

    std::string relock;
    check(name + "_relock", locked && relocks(bench, returned, relock), relock);
}

// One in-phase missed edge inside a count window of the band pick or the fine
// search, or 40 cycles into the FTL's first gear. The window must be thrown
// away, so lock comes within the limit from reset with one search only, and a
// search leaves the ring within its residual.
void missed_in_step(const std::string &name, int n, int where, double offset = 0.2, double lsb = FINE_LSB) {
    Ring ring = ring_at(n, band_for(n), offset, lsb);
    Bench bench(ring, n);
    bool reached;
    if (where == PH_PICK || where == PH_FINE) {
        reached = bench.run_to([&bench, where](const Cycle &) { return bench.search_phase() == where; }, 5e-6);
        bench.run_edges(SETTLE_EDGES + 20);
        reached = reached && bench.search_phase() == where;
    } else {
        reached = bench.run_to([](const Cycle &cycle) { return cycle.inj_en; }, 6e-6);
        bench.run_edges(40);
        reached = reached && bench.trace().back().ftl_gear == 0;
    }
    bench.stop_reference(2, 0.0);
    bench.run_for(7e-6);

    // The codes are read 8 cycles into tracking, inside the FTL's hold.
    const auto &trace = bench.trace();
    size_t tracked = trace.size();
    int searches = 0;
    for (size_t i = 1; i < trace.size(); ++i) {
        if (trace[i].state == ST_SEARCH && trace[i - 1].state != ST_SEARCH && tracked < i) ++searches;
        if (trace[i].state == ST_TRACK && tracked == trace.size()) tracked = i;
    }
    double residual = 1.0;
    if (tracked + 8 < trace.size())
        residual = std::fabs(bench.ring().frequency(trace[tracked + 8].band, trace[tracked + 8].fine) / (n * F_REF) - 1);
    double locked = lock_time(bench, bench.release());
    std::string held;
    bool lasting = locked > 0 && holds_lock(bench, locked + 2 * T_REF, held);
    bool searching = where == PH_PICK || where == PH_FINE;
    check(name, reached && locked > 0 && locked - bench.release() <= LOCK_TIME_LIMIT && lasting && searches == 0 &&
                    (residual <= SEARCH_RESIDUAL || !searching),
          (reached ? std::string("") : std::string("the stop point was not reached; ")) +
              (locked > 0 ? format("lock %.3f us after reset; ", (locked - bench.release()) * 1e6) : "no lock; ") +
              format("%.0f later searches, search residual %.2f %%; ", searches, residual * 100) + held);
}

// From reset with band 16 at fine 64 running at f16, faster than N = 14 or 15
// ask for. With injection off no edge may be taken as overdue.
void fast_first_trial(int n, double f16) {
    Ring ring;
    ring.f_top = f16 * std::pow(1.0 + BAND_STEP, 16);
    Bench bench(ring, n);
    bench.run_for(8e-6);
    double started = -1;
    for (const Cycle &cycle : bench.trace())
        if (cycle.inj_en) {
            started = cycle.time;
            break;
        }
    int trips = 0;
    for (double time : bench.trips()) trips += started < 0 || time < started;
    double locked = lock_time(bench, bench.release());
    std::string held;
    bool lasting = locked > 0 && holds_lock(bench, locked + 2 * T_REF, held);
    std::string gate = "out_en only with lock";
    bool gated = gate_follows_lock(bench, gate);
    check(format("search_n%.0f_band16_%.2fghz", n, f16 / 1e9),
          trips == 0 && locked > 0 && locked - bench.release() <= LOCK_TIME_LIMIT && lasting && gated,
          format("%.0f overdue events before injection, ", trips) +
              (locked > 0 ? format("lock %.3f us after reset; ", (locked - bench.release()) * 1e6) : "no lock; ") +
              held + "; " + gate);
}

// MODE CHANGES

// A write that restarts or disables the loop in lock: while out_en is high
// after it, band, fine and injection must stay as they were in lock. A restart
// must lock again at the new N, and a disable must reach the reset codes and
// lock again once enabled.
void restart_in_lock(const std::string &name, int n, int address, int value, int n_after) {
    Ring ring = ring_at(n, band_for(n), -0.2);
    Bench bench(ring, n);
    bool locked = bench.run_to([](const Cycle &cycle) { return cycle.lock; }, 7e-6);
    bench.run_for(100 * T_REF);
    locked = locked && bench.trace().back().lock && bench.trace().back().out_en;
    const auto &trace = bench.trace();
    int band = trace.back().band;
    int low = 127;
    int high = 0;
    for (size_t i = trace.size() - 64; i < trace.size(); ++i) {
        low = std::min(low, trace[i].fine);
        high = std::max(high, trace[i].fine);
    }
    double from = bench.time();
    size_t start = trace.size();
    bench.write(address, value);
    bench.set_n(n_after);
    bench.run_for(7e-6);

    int open = 0;
    bool held = true;
    long last_skip = -100;
    std::string detail;
    for (size_t i = start; i < trace.size() && trace[i].out_en; ++i, ++open) {
        const Cycle &cycle = trace[i];
        bool spaced = cycle.injected || cycle.edge - last_skip >= 16;
        if (!cycle.injected) last_skip = cycle.edge;
        if (cycle.band != band || cycle.fine < low || cycle.fine > high || cycle.state != ST_LOCKED || !spaced) {
            held = false;
            detail = format("edge %.0f after the write: band %.0f, fine %.0f, state %.0f, ", i - start + 1, cycle.band,
                            cycle.fine, cycle.state) +
                     format("injected %.0f with out_en high; ", cycle.injected);
            break;
        }
    }
    check(name + "_codes_held", locked && held && open < (long)(trace.size() - start),
          (locked ? std::string("") : std::string("no lock before the write; ")) + detail +
              format("out_en high for %.0f edges after the write, band %.0f and fine %.0f to %.0f in lock", open, band,
                     low, high));

    double enabled = from;
    if (address == CTRL && !(value & 1)) {
        const Cycle &last = bench.trace().back();
        check(name + "_reset_codes", last.state == 0 && last.band == 16 && last.fine == 64 && !last.inj_en && !last.lock,
              format("state %.0f, band %.0f, fine %.0f, inj_en %.0f", last.state, last.band, last.fine, last.inj_en) +
                  format(", lock %.0f at the end of the disable", last.lock));
        enabled = bench.time();
        start = trace.size();
        bench.write(CTRL, 0x01);
        bench.run_for(7e-6);
    }
    double relocked = -1;
    size_t dropped = start;
    while (dropped < trace.size() && trace[dropped].lock) ++dropped;
    for (size_t i = dropped; i < trace.size(); ++i)
        if (trace[i].lock) {
            relocked = trace[i].time;
            break;
        }
    std::string lasting;
    bool ok = relocked > 0 && relocked - enabled <= LOCK_TIME_LIMIT &&
              holds_lock(bench, relocked + 2 * T_REF, lasting) && bench.read(NDIV) == n_after;
    check(name + "_relock", ok,
          (relocked > 0 ? format("lock %.3f us after the write; ", (relocked - enabled) * 1e6) : std::string("no lock; ")) +
              lasting + format("; NDIV reads %.0f", bench.read(NDIV)));
}

// GAIN takes only the range for which the tracking loop holds its bandwidth
// and follows the temperature ramp. Other values are refused with cfg_err and
// the old value kept, and lock holds.
void gain_register() {
    Ring ring = ring_at(16, 13, 0.2);
    Bench bench(ring);
    bool locked = bench.run_to([](const Cycle &cycle) { return cycle.lock; }, 7e-6);
    bench.run_for(50 * T_REF);
    int kept = bench.read(GAIN);
    for (int value : GAIN_REFUSED) {
        double from = bench.time();
        bench.write(GAIN, value);
        bench.run_for(100 * T_REF);
        int status = bench.read(STATUS);
        int gain = bench.read(GAIN);
        std::string detail;
        bool held = locked && holds_lock(bench, from, detail);
        check(format("gain_refused_%.0f", value), (status & 0x08) && gain == kept && held,
              format("cfg_err %.0f, GAIN reads %.0f, ", (status >> 3) & 1, gain) + detail);
    }
    bench.write(GAIN, GAIN_SLOWEST);
    bench.run_for(10 * T_REF);
    int status = bench.read(STATUS);
    check("gain_accepted_slowest", bench.read(GAIN) == GAIN_SLOWEST && !(status & 0x08),
          format("GAIN reads %.0f after writing %.0f, cfg_err %.0f", bench.read(GAIN), GAIN_SLOWEST, (status >> 3) & 1));
}

// Largest phase error at the injected edges of a stretch of the trace, in ring UI.
double worst_error(const Bench &bench, double from) {
    double worst = 0;
    for (const Cycle &cycle : bench.trace())
        if (cycle.time >= from && cycle.injected) worst = std::max(worst, std::fabs(cycle.error));
    return worst;
}

// A drift of change over 20 us in lock at M = 16 with the slowest accepted
// GAIN: lock holds with the locked phase error under 0.1 UI.
void drift_slowest_gain(const std::string &name, double change) {
    Ring ring = ring_at(16, 13, 0.2);
    Bench bench(ring);
    bool locked = bench.run_to([](const Cycle &cycle) { return cycle.lock; }, 7e-6);
    bench.write(GAIN, GAIN_SLOWEST);
    bench.run_for(2e-6);
    double from = bench.time();
    int before = bench.trace().back().fine;
    for (int k = 0; k < 200; ++k) {
        bench.drift(1.0 + change / 200);
        bench.run_for(0.1e-6);
    }
    int after = bench.trace().back().fine;
    std::string detail;
    bool held = locked && holds_lock(bench, from, detail);
    double worst = worst_error(bench, from);
    std::printf("%s_phase_error_ui = %.4f\n", name.c_str(), worst);
    check(name, held && worst < DRIFT_PHASE_LIMIT && bench.read(GAIN) == GAIN_SLOWEST,
          (locked ? detail : std::string("no lock")) +
              format("; GAIN %.0f, fine %.0f to %.0f", bench.read(GAIN), before, after));
}

// The strobe's balance leaves the trim range in lock within 4 us while the
// ring drifts the way that the rail's own decisions cannot pair against. The
// trim rails, trim_fail sets without cal_fail, the FTL follows the drift and
// lock holds.
void trim_rail_in_lock(const std::string &name, double strobe_move, double change) {
    Ring ring = ring_at(16, 13, 0.2);
    Bench bench(ring);
    bool locked = bench.run_to([](const Cycle &cycle) { return cycle.lock; }, 7e-6);
    bench.run_for(2e-6);
    double from = bench.time();
    int before = bench.trace().back().fine;
    for (int k = 0; k < 200; ++k) {
        bench.drift(1.0 + change / 200);
        if (k < 40) bench.move_strobe(strobe_move / 40);
        bench.run_for(0.1e-6);
    }
    bench.run_for(2e-6);
    int after = bench.trace().back().fine;
    int trim = bench.trace().back().trim;
    int status = bench.read(STATUS);
    double expected = change / FINE_LSB;
    bool followed = (after - before) * (expected > 0 ? 1 : -1) >= 0.6 * std::fabs(expected);
    bool rail = strobe_move > 0 ? trim == 0 : trim == TRIM_TOP;
    std::string detail;
    bool held = locked && holds_lock(bench, from, detail);
    check(name, held && followed && rail && (status & 0x80) && !(status & 0x04),
          (locked ? detail : std::string("no lock")) +
              format("; fine %.0f to %.0f for %.1f LSB of drift, trim %.0f, ", before, after, expected, trim) +
              format("STATUS trim_fail %.0f, cal_fail %.0f", (status >> 7) & 1, (status >> 2) & 1));
}

}  // namespace

int main(int argc, char **argv) {
    Verilated::commandArgs(argc, argv);

    // MEASUREMENTS
    measurement_known_answers();

    // LOCK FROM RESET
    lock_from_reset("lock_n14", ring_at(14, 9, 0.3), 14);
    lock_from_reset("lock_n16", ring_at(16, 13, 0.2), 16);
    lock_from_reset("lock_n18", ring_at(18, 17, -0.3), 18);
    lock_from_reset("lock_n16_fine_lsb_tt", ring_at(16, 13, -0.1, FINE_LSB_TT), 16);
    lock_from_reset("lock_n16_fine_lsb_ss", ring_at(16, 13, 0.4, FINE_LSB_SS), 16);
    Ring falling = ring_at(16, 13, 0.1);
    falling.falling_lock = true;
    lock_from_reset("lock_n16_falling_edge", falling, 16);

    // BAND SEARCH AT BOTH ENDS OF A BAND
    band_end("band_end_13_fast", 13, 0.48);
    band_end("band_end_13_slow", 13, -0.48);
    band_end("band_end_14_fast", 14, 0.48);
    band_end("band_end_14_slow", 14, -0.48);

    // FINE SEARCH
    fine_wrong_first();

    // FTL STARTS OFF TARGET
    ftl_start("ftl_start_1pct_fast", 0.01, FINE_LSB_TT);
    ftl_start("ftl_start_1pct_slow", -0.01, FINE_LSB_TT);
    ftl_start("ftl_start_6lsb_fast", 6 * FINE_LSB_SS, FINE_LSB_SS);
    ftl_start("ftl_start_6lsb_slow", -6 * FINE_LSB_SS, FINE_LSB_SS);

    // LOSS OF REFERENCE
    const char *steps[] = {"", "", "band_search", "fine_search", "ftl_hold", "lock_detection", "lock"};
    for (int where = 2; where <= 6; ++where)
        for (double phase : {0.0, 0.25, 0.5, 0.75})
            lost_reference(std::string("lor_") + steps[where] + format("_phase_%.2f", phase), where, 20, phase);
    for (int missed = 1; missed <= 8; ++missed)
        lost_reference(format("lor_missed_%.0f_edges", missed), 6, missed + 1, 0.0);
    ndiv_then_lost();

    // REGISTERS
    ndiv_refused();
    register_restart();
    register_controls();

    // CALIBRATION THAT CANNOT SUCCEED
    calibration_fails("cal_fail_target_above_every_band", 16 * F_REF * 0.80);
    calibration_fails("cal_fail_target_below_every_band", 16 * F_REF * 3.0);
    fine_rail();

    // STROBE TRIM
    for (double balance : RESET_BALANCES) {
        std::string sign = balance < 0 ? "minus" : "plus";
        std::string ps = format("%.0fps", std::fabs(balance) * 1e12);
        trim_calibration("trim_" + sign + "_" + ps + "_n16", 16, 13, balance);
        trim_calibration("trim_" + sign + "_" + ps + "_n14", 14, 9, balance);
        trim_calibration("trim_" + sign + "_" + ps + "_n18", 18, 17, balance);
    }
    offset_tracking(13e-12, -6e-12);
    lock_held_through_strobe_step(12e-12);
    lock_held_through_frequency_ramp(1e-2, 20e-6);
    trim_override();
    offset_beyond_trim("cal_fail_offset_above_trim_range", 45e-12);
    offset_beyond_trim("cal_fail_offset_below_trim_range", -45e-12);
    trim_bit_only_for_trim();
    trim_waits_for_pull_in("trim_waits_for_pull_in", -0.0025, 34);
    trim_waits_for_pull_in("trim_waits_for_pull_in_preset_40", -0.0025, 40);

    // SKIP PATTERN AND GAP DECISIONS
    skip_periods();
    lock_held_long();
    gap_decision("gap_early_steps_fine_up", true, false, 4);
    gap_decision("gap_late_steps_fine_down", false, true, -4);
    gap_decision("gap_like_ordinary_early_holds", true, true, 0);
    gap_decision("gap_like_ordinary_late_holds", false, false, 0);
    ftl_freeze();

    // INJECTION WATCHDOG
    for (int n = 14; n <= 18; ++n)
        for (int missed = 1; missed <= 3; ++missed) late_return(n, missed, 0.5);
    missed_in_step("missed_edge_band_pick_n18", 18, PH_PICK);
    missed_in_step("missed_edge_fine_search_n18", 18, PH_FINE);
    missed_in_step("missed_edge_first_gear_n18", 18, -1);
    missed_in_step("missed_edge_band_pick_n14", 14, PH_PICK);
    missed_in_step("missed_edge_fine_search_n14", 14, PH_FINE);
    missed_in_step("missed_edge_first_gear_n14", 14, -1);
    missed_in_step("missed_edge_first_gear_n18_fine_lsb_ss", 18, -1, -0.3, FINE_LSB_SS);
    for (int n : {14, 15})
        for (double f16 : {4.05e9, 4.10e9}) fast_first_trial(n, f16);

    // MODE CHANGES
    restart_in_lock("ndiv_write_18_to_14_in_lock", 18, NDIV, 14, 14);
    restart_in_lock("ctrl_restart_in_lock", 16, CTRL, 0x03, 16);
    restart_in_lock("ctrl_disable_in_lock", 16, CTRL, 0x00, 16);
    gain_register();
    drift_slowest_gain("drift_slowest_gain_slower", -0.005);
    drift_slowest_gain("drift_slowest_gain_faster", 0.005);
    trim_rail_in_lock("trim_rail_in_lock_top", -30e-12, -0.005);
    trim_rail_in_lock("trim_rail_in_lock_bottom", 30e-12, 0.005);

    // INVERTED DETECTOR SIGN
    inverted_detector("inverted_detector_n16_no_lock", 16);
    inverted_detector("inverted_detector_n14_no_lock", 14);

    // SWAPPED BAND BITS
    swapped_band_bits("band_bits_swapped_no_lock_band_19", 19, 0.0);
    swapped_band_bits("band_bits_swapped_no_lock_band_20", 20, 0.3);

    std::printf("checks = %d\nfailures = %d\n", checks, failures);
    return 0;
}
