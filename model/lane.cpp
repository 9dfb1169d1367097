// Sampler clocks, samplers, demux words and the model's own copy of the loop
#include <algorithm>
#include <cmath>

#include "model.hpp"

namespace fukari {

namespace {

double wrap_ps(double delta) {
    delta = std::fmod(delta, CLOCK_PS);
    if (delta > CLOCK_PS / 2)
        delta -= CLOCK_PS;
    if (delta <= -CLOCK_PS / 2)
        delta += CLOCK_PS;
    return delta;
}

double normal_tail(double x) { return 0.5 * std::erfc(x / std::sqrt(2.0)); }

const std::vector<double> &table(const Parameters &parameters, const char *name) {
    return parameters.values(name, CODES);
}

int edge_row(int code) { return (code + CODES - 16) % CODES; }

}  // namespace

int decode_steering(unsigned therm, unsigned sign) {
    if (therm > 0xFFFF || sign > 3)
        return -1;
    int count = 0;
    while (count < 16 && (therm >> count) & 1)
        ++count;
    if (therm != (1u << count) - 1u)
        return -1;
    bool sign_i = sign & 1, sign_q = sign & 2;
    int quadrant = sign_q ? (sign_i ? 2 : 3) : (sign_i ? 1 : 0);

    // even quadrants count up from the I pair, odd ones down from the Q pair
    if (quadrant % 2 == 0)
        return count <= 15 ? 16 * quadrant + count : -1;
    return count >= 1 ? 16 * quadrant + 16 - count : -1;
}

void steering(int code, unsigned &therm, unsigned &sign) {
    int quadrant = (code >> 4) & 3, cells = quadrant % 2 ? 16 - (code & 15) : code & 15;
    therm = (1u << cells) - 1u;
    sign = (quadrant >> 1) << 1 | ((quadrant >> 1) ^ (quadrant & 1));
}

void step_steering(unsigned &therm, unsigned &sign, int step) {
    // The sign pair {sq, si} runs along 00, 01, 11, 10, and the thermometer
    // fills in quadrants with si == sq and empties in the others.
    bool rising = (sign & 1) == (sign >> 1);
    unsigned forward = (sign & 1) << 1 | (~sign >> 1 & 1);
    unsigned back = (~sign & 1) << 1 | sign >> 1;
    unsigned more = (therm << 1 | 1) & 0xFFFF, less = therm >> 1;
    if (step > 0) {
        bool wrap = rising ? therm >> 14 & 1 : !(therm >> 1 & 1);
        therm = rising ? more : less;
        sign = wrap ? forward : sign;
    } else if (step < 0) {
        bool wrap = rising ? !(therm & 1) : therm >> 15 & 1;
        therm = wrap ? (rising ? 0x0001 : 0x7FFF) : (rising ? less : more);
        sign = wrap ? back : sign;
    }
}

Lane::Lane(const Parameters &parameters, unsigned long seed, double wave_step_ps, double clock_offset_ps)
    : ctle_(parameters), clock_offset_ps_(clock_offset_ps) {
    ck_rise_ = table(parameters, "ck_rise");
    ck_fall_ = table(parameters, "ck_fall");
    cke_rise_ = table(parameters, "cke_rise");
    cke_fall_ = table(parameters, "cke_fall");
    aperture_ps_ = parameters.value("aperture_ps");
    ck250_delay_ps_ = parameters.value("ck250_delay_ps");
    steer_delay_ps_ = parameters.value("steer_delay_ps");
    regen_tau_ps_ = parameters.value("regen_tau_ps");
    late_input_mv_ = parameters.value("late_input_mv");
    noise_mv = parameters.value("noise_mv");
    trim_codes_ = parameters.values("trim_codes");
    trim_mv_ = parameters.values("trim_mv", trim_codes_.size());
    if (trim_codes_.size() < 2 || trim_codes_.front() > -127 || trim_codes_.back() < 127 ||
        !std::is_sorted(trim_codes_.begin(), trim_codes_.end()) ||
        std::adjacent_find(trim_codes_.begin(), trim_codes_.end()) != trim_codes_.end())
        throw ModelError("trim_codes must rise strictly from -127 or below to 127 or above");
    if (steer_delay_ps_ < 0 || steer_delay_ps_ >= UPDATE_PS || late_input_mv_ < 0 || noise_mv < 0)
        throw ModelError("steer_delay_ps, late_input_mv or noise_mv is out of range");
    if (parameters.has("offset_mv")) {
        const auto &offsets = parameters.values("offset_mv", SAMPLERS);
        std::copy(offsets.begin(), offsets.end(), offset_mv);
    }

    std::seed_seq seeds{static_cast<unsigned long>(seed), 0x6c616e65UL};
    std::vector<std::uint32_t> words(4);
    seeds.generate(words.begin(), words.end());
    noise_rng_.seed(words[0] | (static_cast<std::uint64_t>(words[1]) << 32));
    late_rng_.seed(words[2] | (static_cast<std::uint64_t>(words[3]) << 32));

    if (wave_step_ps > 0) {
        auto wave = std::make_unique<WaveSource>(wave_step_ps);
        wave_ = wave.get();
        signal_ = std::move(wave);
    } else {
        auto line = std::make_unique<LineSource>(parameters, ctle_, ck_rise_[0] + aperture_ps_, seed);
        line_ = line.get();
        signal_ = std::move(line);
    }
}

void Lane::move(Clock &clock, int code, bool edge) const {
    const auto &rise = edge ? cke_rise_ : ck_rise_;
    const auto &fall = edge ? cke_fall_ : ck_fall_;
    int from = edge ? edge_row(clock.code) : clock.code;
    int to = edge ? edge_row(code) : code;
    clock.rise += wrap_ps(rise[to] - rise[from]);
    clock.fall = clock.rise + std::fmod(std::fmod(fall[to] - rise[to], CLOCK_PS) + CLOCK_PS, CLOCK_PS);
    clock.code = code;
}

void Lane::apply(const Pending &change) {
    move(data_clock_, change.data_code, false);
    move(edge_clock_, change.edge_code, true);
    std::copy(change.trims, change.trims + SAMPLERS, trims_);
    cal_ = change.cal;
}

double Lane::instant(Sampler sampler, long cycle) {
    bool data = sampler == D0 || sampler == D1;
    bool rising = sampler == D0 || sampler == E0;
    auto edge_time = [&] {
        const Clock &clock = data ? data_clock_ : edge_clock_;
        return clock_offset_ps_ + cycle * CLOCK_PS + (rising ? clock.rise : clock.fall);
    };

    // steering and trims from the logic reach the clock edges after their delay
    while (!pending_.empty() && pending_.front().time <= edge_time()) {
        apply(pending_.front());
        pending_.pop_front();
    }
    return edge_time() + aperture_ps_;
}

double Lane::threshold_mv(Sampler sampler) {
    if (threshold_trim_[sampler] == trims_[sampler] && threshold_offset_[sampler] == offset_mv[sampler])
        return threshold_cache_[sampler];
    double trim = trims_[sampler];
    size_t i = 1;
    while (i + 1 < trim_codes_.size() && trim_codes_[i] < trim)
        ++i;
    double fraction = (trim - trim_codes_[i - 1]) / (trim_codes_[i] - trim_codes_[i - 1]);
    threshold_trim_[sampler] = trims_[sampler];
    threshold_offset_[sampler] = offset_mv[sampler];
    threshold_cache_[sampler] = offset_mv[sampler] + trim_mv_[i - 1] + fraction * (trim_mv_[i] - trim_mv_[i - 1]);
    return threshold_cache_[sampler];
}

int Lane::decide(Sampler sampler, double time_ps, int &bit) {
    bool data = sampler == D0 || sampler == D1;
    bool payload = line_ && (line_->settings.mode == 0 || line_->settings.mode == 3);
    bool estimate = counting_ && data && payload && !cal_;

    // calibration cuts the line off and ties the CTLE inputs together
    Sample sample;
    if (!cal_)
        sample = signal_->at(time_ps, data, estimate);
    double threshold = threshold_mv(sampler) * 1e-3;
    double noise = noise_mv * 1e-3;
    double late = late_input_mv_ * 1e-3;
    double input = sample.volts - threshold + noise * normal_(noise_rng_);

    // the demux capture reads a late regeneration at random
    bool is_late = std::fabs(input) < late;
    int decision = is_late ? static_cast<int>(late_rng_() >> 63) : input > 0;
    bit = cal_ ? -1 : sample.bit;
    if (counting_) {
        if (data) {
            late_data_ += is_late;
        } else {
            ++edge_samples_;
            late_edges_ += is_late;
        }
    }
    if (estimate && sample.bit >= 0) {
        double sigma = std::max(noise, 1e-12);
        double margin = (sample.bit ? 1 : -1) * (sample.nominal - threshold);
        double share = 0.0;

        // noise and offset against the voltage margin; beyond 38 sigma both tails are below 1e-300
        if (margin - late < 38 * sigma) {
            double wrong = normal_tail((margin + late) / sigma);
            double band = normal_tail((margin - late) / sigma) - wrong;
            share += wrong + 0.5 * band;
            ber_late_sum_ += 0.5 * band;
        }

        // random jitter on the bit's own transitions against its timing margins
        double rj_ps = line_->settings.rj_ui * UI_PS;
        if (rj_ps > 0) {
            for (int side = 0; side < 2; ++side) {
                double shift = line_->fail_shift_ps(sample, time_ps, side, threshold, 8 * rj_ps);
                if (std::isfinite(shift)) {
                    share += normal_tail(shift / rj_ps);
                    ber_timing_sum_ += normal_tail(shift / rj_ps);
                }
            }
        }
        ber_sum_ += std::min(1.0, share);
        ++bits_;
        errors_ += decision != sample.bit;
    }
    return decision;
}

void Lane::compute_cycle(long cycle) {
    Cycle result{};
    for (Sampler sampler : {D0, E0, D1, E1}) {
        double time = instant(sampler, cycle);
        int bit = -1;
        result.decision[sampler] = decide(sampler, time, bit);
        result.instant[sampler] = time;
        if (sampler == D0 || sampler == D1) {
            result.bit[sampler] = bit;
            instants_.push_back(time);
        }
    }
    cycles_.push_back(result);
}

const Lane::Cycle &Lane::cycle(long index) const {
    if (index < first_cycle_ || index >= first_cycle_ + static_cast<long>(cycles_.size()))
        throw ModelError("internal: cycle " + std::to_string(index) + " is not kept");
    return cycles_[index - first_cycle_];
}

double Lane::ck250_time(long cycle) const {
    // look ahead without taking the changes that fall before samples still to come
    Clock clock = data_clock_;
    auto edge = [&] { return clock_offset_ps_ + cycle * CLOCK_PS + clock.rise; };
    for (const Pending &change : pending_) {
        if (change.time > edge())
            break;
        move(clock, change.data_code, false);
    }
    return edge() + ck250_delay_ps_;
}

// The last sampling instant that the next word needs, with the steering changes that
// instant() will have applied by then, so that GetWave's waveform is known to reach it.
double Lane::latest_instant() const {
    Clock data_clock = data_clock_, edge_clock = edge_clock_;
    size_t next = 0;
    double latest = -INFINITY;
    long last = FIRST_WORD_CYCLE + 4 * word_ - 2;
    for (long cycle = next_cycle_; cycle <= last; ++cycle)
        for (Sampler sampler : {D0, E0, D1, E1}) {
            bool data = sampler == D0 || sampler == D1;
            bool rising = sampler == D0 || sampler == E0;
            auto edge_time = [&] {
                const Clock &clock = data ? data_clock : edge_clock;
                return clock_offset_ps_ + cycle * CLOCK_PS + (rising ? clock.rise : clock.fall);
            };
            while (next < pending_.size() && pending_[next].time <= edge_time()) {
                move(data_clock, pending_[next].data_code, false);
                move(edge_clock, pending_[next].edge_code, true);
                ++next;
            }
            latest = std::max(latest, edge_time() + aperture_ps_);
        }
    return latest;
}

bool Lane::ready() const {
    return started_ && signal_->available(latest_instant());
}

void Lane::start(const Pending &change) {
    data_clock_.code = change.data_code;
    data_clock_.rise = ck_rise_[change.data_code];
    move(data_clock_, change.data_code, false);
    edge_clock_.code = change.edge_code;
    edge_clock_.rise = cke_rise_[edge_row(change.edge_code)];
    move(edge_clock_, change.edge_code, true);
    apply(change);
    started_ = true;
}

void Lane::step(int data_code, int edge_code, const int trims[SAMPLERS], bool cal, unsigned &data, unsigned &edge) {
    if (data_code < 0 || data_code >= CODES || edge_code < 0 || edge_code >= CODES)
        throw ModelError("codes must lie in 0 to 63");
    for (int i = 0; i < SAMPLERS; ++i)
        if (trims[i] < -127 || trims[i] > 127)
            throw ModelError("trims must lie in -127 to 127");
    Pending change{0.0, data_code, edge_code, {trims[0], trims[1], trims[2], trims[3]}, cal};
    if (!started_)
        start(change);

    long m = FIRST_WORD_CYCLE + 4 * word_;
    while (next_cycle_ <= m - 2)
        compute_cycle(next_cycle_++);

    // D0 and D1 fill the even and odd data bits, E1 and E0 the even and odd edge bits
    data = edge = 0;
    last_sent_ = 0;
    last_sent_valid_ = true;
    for (int j = 0; j < 4; ++j) {
        const Cycle &now = cycle(m - 5 + j);
        const Cycle &before = cycle(m - 6 + j);
        data |= static_cast<unsigned>(now.decision[D0]) << (2 * j);
        data |= static_cast<unsigned>(now.decision[D1]) << (2 * j + 1);
        edge |= static_cast<unsigned>(before.decision[E1]) << (2 * j);
        edge |= static_cast<unsigned>(now.decision[E0]) << (2 * j + 1);
        for (int half = 0; half < 2; ++half) {
            if (now.bit[half] < 0)
                last_sent_valid_ = false;
            else
                last_sent_ |= static_cast<unsigned>(now.bit[half]) << (2 * j + half);
        }
    }
    word_earliest_ = cycle(m - 6).instant[E1];
    word_mean_ = 0.0;
    for (int j = 0; j < 4; ++j)
        word_mean_ += (cycle(m - 6 + j).instant[E1] + cycle(m - 5 + j).instant[E0]) / 8;
    clock_ui_ = (data_clock_.rise - ck_rise_[0]) / UI_PS;
    line_ui_ = line_ ? line_->phase_ps(cycle(m - 2).instant[D0]) / UI_PS : 0.0;

    last_edge_time_ = ck250_time(m);
    change.time = last_edge_time_ + steer_delay_ps_;
    pending_.push_back(change);

    // the next word needs E1 of cycle m - 2
    while (first_cycle_ < m - 2) {
        cycles_.pop_front();
        ++first_cycle_;
    }
    ++word_;
}

void Lane::force_code(int code) {
    steering(code, filter_.therm, filter_.sign);
    filter_.code = code;
    filter_.moved = filter_.fraction = filter_.pending = 0;
    filter_.carry_top = filter_.sign_top = 0;
    std::fill(filter_.fine, filter_.fine + 6, 0);
    std::fill(filter_.carry, filter_.carry + 5, 0);
}

void Lane::append(const double *wave, long size) {
    if (!wave_)
        throw ModelError("the lane makes its own line and takes no waveform");
    wave_->append(wave, size);
}

bool Lane::sent(unsigned &bits) const {
    bits = last_sent_;
    return started_ && last_sent_valid_;
}

bool Lane::loop_step(double *clock_ui, double *line_ui, int *vote) {
    int code = fixed_code_ >= 0 ? fixed_code_ : decode_steering(filter_.therm, filter_.sign);
    if (code < 0)
        throw ModelError("internal: the loop's code state is not a legal steering");

    // The clocks take their first code before the first word, because that code, not the
    // reset state, sets how far the waveform must reach.
    if (!started_)
        start({0.0, code, (code + 16) % CODES, {trims_[0], trims_[1], trims_[2], trims_[3]}, cal_});
    if (!ready())
        return false;
    unsigned data = 0, edge = 0;
    step(code, (code + 16) % CODES, trims_, cal_, data, edge);

    // Alexander votes, as doc/notes/loop.md gives them
    int early = 0, late = 0, bad = 0, transitions = 0, previous = last_data_bit_;
    for (int i = 0; i < 8; ++i) {
        int bit = (data >> i) & 1, sample = (edge >> i) & 1;
        if (previous == bit) {
            bad += sample != bit;
            if (!settings.tristate) {
                early += last_bit_vote_ > 0;
                late += last_bit_vote_ < 0;
            }
        } else {
            last_bit_vote_ = sample == previous ? 1 : -1;
            early += last_bit_vote_ > 0;
            late += last_bit_vote_ < 0;
            ++transitions;
        }
        previous = bit;
    }
    last_data_bit_ = previous;
    int word_vote = (early > late) - (late > early);

    // latency from the word's edge samples to the step that its vote causes
    long target = word_ - 2 - settings.extra_latency;
    while (!latencies_.empty() && latencies_.front().word < target)
        latencies_.pop_front();
    if (!latencies_.empty() && latencies_.front().word == target && counting_ && fixed_code_ < 0) {
        double activation = last_edge_time_ + steer_delay_ps_;
        latency_max_ = std::max(latency_max_, (activation - latencies_.front().earliest) / UPDATE_PS);
        latency_sum_ += (activation - latencies_.front().mean) / UPDATE_PS;
        ++latency_count_;
    }
    latencies_.push_back({word_ - 1, word_earliest_, word_mean_});

    // extra pipeline stages between the vote and the filter
    delayed_.push_back({word_vote, transitions});
    Vote applied{0, 0};
    if (static_cast<int>(delayed_.size()) > settings.extra_latency) {
        applied = delayed_.front();
        delayed_.pop_front();
    }

    if (fixed_code_ < 0) {
        filter_.kp = settings.kp;
        filter_.ki = settings.ki;
        filter_.integ_limit = settings.integ_limit;
        filter_.density_floor = settings.density_floor;
        fk_filter_update(&filter_, applied.vote, applied.transitions);
    }

    if (counting_) {
        ++words_;
        boundaries_ += 8;
        transitions_ += transitions;
        bad_edges_ += bad;
        if (word_vote != 0) {
            run_length_ = word_vote == run_sign_ ? run_length_ + 1 : 1;
            run_sign_ = word_vote;
            if (word_vote > 0)
                run_high_ = std::max(run_high_, run_length_);
            else
                run_low_ = std::max(run_low_, run_length_);
        }
    }
    if (clock_ui)
        *clock_ui = clock_ui_;
    if (line_ui)
        *line_ui = line_ui_;
    if (vote)
        *vote = word_vote;
    return true;
}

}  // namespace fukari
