// Fukari lane model: shared declarations of the C++ sources
#pragma once

#include <complex>
#include <cstdint>
#include <deque>
#include <istream>
#include <map>
#include <memory>
#include <random>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "fukari_lane.h"

namespace fukari {

constexpr double UI_PS = 500.0;
constexpr double CLOCK_PS = 1000.0;
constexpr double UPDATE_PS = 4000.0;
constexpr int CODES = 64;
constexpr int SAMPLERS = 4;     // D0, D1, E0, E1
enum Sampler { D0, D1, E0, E1 };

class ModelError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// the corner sets built into the library, or null for an unknown name
const char *corner_text(const std::string &name);

// 'name = value ...' text file, or a corner set
class Parameters {
public:
    static Parameters read(const std::string &path);
    static Parameters corner(const std::string &name);
    static Parameters parse(std::istream &text, const std::string &path);
    bool has(const std::string &name) const;
    const std::vector<double> &values(const std::string &name, size_t count = 0) const;
    double value(const std::string &name) const;
    const std::string &path() const { return path_; }

private:
    std::string path_;
    std::map<std::string, std::vector<double>> table_;
};

// Rational fit of the front end, d + sum r / (s - p), stepped exactly for a piecewise-linear input
class Ctle {
public:
    explicit Ctle(const Parameters &parameters);
    void prepare(double step_ps);
    void reset(double input);
    double run(double input);
    double limit(double linear) const;
    double limit_slope(double linear) const;
    double dc_gain() const;

private:
    std::vector<std::complex<double>> poles_, residues_;     // per ps
    std::vector<std::complex<double>> state_, decay_, weight_now_, weight_last_;
    double direct_ = 0.0;
    double swing_ = 0.0;        // V, the limiter's output level
    double order_ = 2.0;        // the limiter's sharpness
    std::vector<double> limit_table_, slope_table_;
    double limit_step_ = 0.0;
    double last_ = 0.0;
};

// What a sampler sees at one instant
struct Sample {
    double volts = 0.0;         // after the limiter
    double nominal = 0.0;       // the same without random jitter on the TX edges
    double linear = 0.0;        // that before the limiter
    int bit = -1;               // line bit under the instant, -1 for none
    double edge_time[2] = {0, 0};       // nominal transitions into and out of that bit
    double edge_weight[2] = {0, 0};     // half their level changes, 0 for none
};

class Signal {
public:
    virtual ~Signal() = default;
    virtual Sample at(double time_ps, bool data, bool estimate) = 0;
    virtual bool available(double time_ps) const = 0;
};

// Line settings shared by the line source and the lane
struct LineSettings {
    double ppm = 0.0;
    double sj_uipp = 0.0;
    double sj_hz = 1e6;
    double rj_ui = 0.0;
    double walk_ui = 0.0;
    double start_ui = 0.0;
    double dead_noise_mv = 10.0;
    int mode = 0;               // 0 PRBS7, 1 silence, 2 dead line, 3 another payload
};

// TX bits through the channel and the front end, by superposition of the measured step response
class LineSource : public Signal {
public:
    LineSource(const Parameters &parameters, const Ctle &ctle, double reference_ps, unsigned long seed);
    Sample at(double time_ps, bool data, bool estimate) override;
    bool available(double) const override { return true; }

    void set_mode(int mode, double time_ps);
    void shift(double ps) { shift_ps_ += ps; }
    double phase_ps(double time_ps);
    double fail_shift_ps(const Sample &sample, double time_ps, int side, double threshold, double limit_ps) const;
    double crossing_delay_ps() const { return delay_ps_; }
    double settled_volts() const { return final_; }
    double rj_sigma_ui() const;
    double walk_sigma_ui() const;

    LineSettings settings;

private:
    struct Bit {
        double nominal;         // start of the bit without random jitter
        double phase;           // its displacement from the ideal grid
        int level;              // +1 or -1
    };
    struct Edge {
        double time;            // jittered transition
        double nominal;         // the same without random jitter
        double weight;          // half the level change
    };
    struct Point {
        float value, slope, bend;   // V, V/ps and V/ps^2
    };
    struct Tail {
        double time = -1e30, value = 0.0, slope = 0.0, bend = 0.0;
        double at(double t) const { return value + (t - time) * (slope + 0.5 * (t - time) * bend); }
    };
    void extend(double time_ps);
    void refresh(double time_ps);
    size_t sum_tail(Tail &tail, size_t from, double before) const;
    int next_level();
    Point lookup(double tau) const;
    Point lookup_tail(double tau) const;

    // edges within RECENT_PS are summed at every instant, older ones by two Taylor series
    static constexpr double RECENT_PS = 8000.0, NEAR_EVERY_PS = 2000.0;
    static constexpr double FAR_PS = 24000.0, FAR_EVERY_PS = 8000.0;
    static constexpr long TAIL_PS = 10;
    const Ctle &ctle_;
    std::vector<Point> table_, tail_;   // step response at the sampler inputs, 1 ps and 10 ps grids
    double final_ = 0.0, delay_ps_ = 0.0, span_ps_ = 0.0;

    std::deque<Bit> bits_;
    std::vector<Edge> edges_;
    size_t first_edge_ = 0;     // edges before it have left the step table
    size_t far_end_ = 0;        // first edge after the far tail
    size_t recent_ = 0;         // first edge summed at every instant
    int before_ = 0;            // level before the first kept edge
    int last_level_ = 0;        // level of the newest bit
    Tail near_, far_;

    double next_ps_ = 0.0;      // nominal time of the next bit, frequency offset included
    double grid_ps_ = 0.0;      // ideal grid time of the next bit
    double shift_ps_ = 0.0;
    double walk_ps_ = 0.0;
    double walk_next_ps_ = -1e30;
    unsigned prbs_ = 0x7F;
    std::mt19937_64 jitter_rng_, walk_rng_, payload_rng_, noise_rng_;
    std::normal_distribution<double> normal_{0.0, 1.0};
    double rj_sum_ = 0.0, rj_squares_ = 0.0, walk_squares_ = 0.0;
    long rj_count_ = 0, walk_count_ = 0;
};

// GetWave's filtered waveform, kept for the samplers
class WaveSource : public Signal {
public:
    explicit WaveSource(double step_ps) : step_ps_(step_ps) {}
    Sample at(double time_ps, bool data, bool estimate) override;
    bool available(double time_ps) const override;
    void append(const double *wave, long size);

private:
    double step_ps_;
    long first_ = 0;            // index of samples_.front()
    std::deque<double> samples_;
};

// Interpolator steering back to its code after the README's quadrant table, -1 when illegal
int decode_steering(unsigned therm, unsigned sign);

// The steering of a code, and the steering one code up or down from a legal one (loop note)
void steering(int code, unsigned &therm, unsigned &sign);
void step_steering(unsigned &therm, unsigned &sign, int step);

// Two updates between vote and filter, because the logic registers each word's pair
// counts and then its vote before the filter cycle (doc/notes/logic.md).
struct Loop {
    int kp = 2, ki = 16, integ_limit = 630, density_floor = 16, extra_latency = 2;
    bool tristate = true;       // no vote without a transition; off, such a bit repeats the last vote
};

// The lane from the sampler clocks to the demux words
class Lane {
public:
    // wave_step_ps > 0 samples GetWave's waveform, otherwise the lane makes its own line
    Lane(const Parameters &parameters, unsigned long seed, double wave_step_ps, double clock_offset_ps);

    void set(const std::string &name, double value);
    double get(const std::string &name) const;

    // one ck250 rising edge; ready() is false while the signal does not reach far enough
    bool ready() const;
    void step(int data_code, int edge_code, const int trims[SAMPLERS], bool cal, unsigned &data, unsigned &edge);
    bool sent(unsigned &bits) const;
    bool loop_step(double *clock_ui, double *line_ui, int *vote);
    void fix_code(int code) { fixed_code_ = code; }
    void force_code(int code);
    std::vector<double> take_instants() { return std::exchange(instants_, {}); }
    void append(const double *wave, long size);

    Loop settings;
    double noise_mv = 2.0;
    double offset_mv[SAMPLERS] = {0, 0, 0, 0};

private:
    struct Clock {
        int code = 0;
        double rise = 0.0;      // unwrapped rising crossing, ps after the ck0 reference of cycle 0
        double fall = 0.0;
    };
    struct Pending {
        double time;
        int data_code, edge_code;
        int trims[SAMPLERS];
        bool cal;
    };
    struct Cycle {
        int decision[SAMPLERS];
        int bit[2];
        double instant[SAMPLERS];
    };
    struct WordTime {
        long word;
        double earliest, mean;
    };
    struct Vote {
        int vote;
        int transitions;
    };

    void move(Clock &clock, int code, bool edge) const;
    void apply(const Pending &change);
    void start(const Pending &change);
    double latest_instant() const;
    double instant(Sampler sampler, long cycle);
    void compute_cycle(long cycle);
    const Cycle &cycle(long index) const;
    int decide(Sampler sampler, double time_ps, int &bit);
    double threshold_mv(Sampler sampler);
    double ck250_time(long cycle) const;

    Ctle ctle_;
    std::unique_ptr<Signal> signal_;
    LineSource *line_ = nullptr;
    WaveSource *wave_ = nullptr;
    std::vector<double> ck_rise_, ck_fall_, cke_rise_, cke_fall_;
    std::vector<double> trim_codes_, trim_mv_;
    double aperture_ps_ = 0, ck250_delay_ps_ = 0, steer_delay_ps_ = 0, regen_tau_ps_ = 0, late_input_mv_ = 0;
    double clock_offset_ps_ = 0;

    Clock data_clock_, edge_clock_;
    int trims_[SAMPLERS] = {0, 0, 0, 0};
    int threshold_trim_[SAMPLERS] = {-1000, -1000, -1000, -1000};
    double threshold_offset_[SAMPLERS] = {0, 0, 0, 0}, threshold_cache_[SAMPLERS] = {0, 0, 0, 0};
    bool cal_ = false;
    bool started_ = false;
    std::deque<Pending> pending_;
    std::deque<Cycle> cycles_;
    long first_cycle_ = 0, next_cycle_ = 0;
    long word_ = 0;
    static constexpr long FIRST_WORD_CYCLE = 6;
    unsigned last_sent_ = 0;
    bool last_sent_valid_ = false;
    double last_edge_time_ = 0.0;
    double word_earliest_ = 0.0, word_mean_ = 0.0, clock_ui_ = 0.0, line_ui_ = 0.0;
    std::vector<double> instants_;

    std::mt19937_64 noise_rng_, late_rng_;
    std::normal_distribution<double> normal_{0.0, 1.0};

    // the model's own loop, as the logic runs it
    fk_filter filter_{};
    int last_data_bit_ = 0;
    int last_bit_vote_ = 0;
    int fixed_code_ = -1;
    std::deque<Vote> delayed_;
    std::deque<WordTime> latencies_;

    // counters
    bool counting_ = true;
    long bits_ = 0, errors_ = 0, late_data_ = 0, late_edges_ = 0, edge_samples_ = 0;
    double ber_sum_ = 0.0, ber_late_sum_ = 0.0, ber_timing_sum_ = 0.0;
    long words_ = 0, boundaries_ = 0, transitions_ = 0, bad_edges_ = 0;
    int run_sign_ = 0, run_length_ = 0, run_high_ = 0, run_low_ = 0;
    double latency_sum_ = 0.0, latency_max_ = 0.0;
    long latency_count_ = 0;
};

}  // namespace fukari
