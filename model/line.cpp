// The line at the sampler inputs: TX bits by superposition, or GetWave's filtered waveform
#include <cmath>

#include "model.hpp"

namespace fukari {

namespace {

// Catmull-Rom through a uniform table
double cubic(const std::vector<double> &table, double position) {
    long last = static_cast<long>(table.size()) - 1;
    long i = static_cast<long>(std::floor(position));
    double f = position - i;
    auto at = [&](long k) { return table[std::min(std::max(k, 0L), last)]; };
    double p0 = at(i - 1), p1 = at(i), p2 = at(i + 1), p3 = at(i + 2);
    return p1 + 0.5 * f * (p2 - p0 + f * (2 * p0 - 5 * p1 + 4 * p2 - p3 + f * (3 * (p1 - p2) + p3 - p0)));
}

}  // namespace

LineSource::LineSource(const Parameters &parameters, const Ctle &ctle, double reference_ps, unsigned long seed)
    : ctle_(ctle) {
    double pad_step_ps = parameters.value("pad_step_ps");
    const auto &pad = parameters.values("pad_step");
    if (!(pad_step_ps > 0) || pad.size() < 16)
        throw ModelError("pad_step needs a positive pad_step_ps and at least 16 values");

    // front end on a 1 ps grid
    Ctle filter = ctle;
    filter.prepare(1.0);
    filter.reset(0.0);
    long points = static_cast<long>((pad.size() - 1) * pad_step_ps);
    std::vector<double> step(points);
    for (long i = 0; i < points; ++i)
        step[i] = filter.run(cubic(pad, i / pad_step_ps));

    // The table ends with its slope tapered to zero over the last 16 ns, so that the Taylor series
    // of the tail do not run past a kink where the table stops.
    long taper = std::min(16000L, points / 4), begin = points - taper;
    double raw_before = step[begin];
    for (long i = begin + 1; i < points; ++i) {
        double weight = 0.5 * (1 + std::cos(M_PI * (i - begin) / taper));
        double rise = step[i] - raw_before;
        raw_before = step[i];
        step[i] = step[i - 1] + weight * rise;
    }

    // a 1 ps table where the bits are summed at every instant, 10 ps for the slow tail
    auto at = [&](long i) { return step[std::min(std::max(i, 0L), points - 1)]; };
    auto point = [&](long i, long h) {
        return Point{static_cast<float>(at(i)), static_cast<float>((at(i + h) - at(i - h)) / (2.0 * h)),
                     static_cast<float>((at(i + h) - 2 * at(i) + at(i - h)) / (1.0 * h * h))};
    };
    long fine = std::min(points, static_cast<long>(RECENT_PS + 3 * CLOCK_PS));
    for (long i = 0; i <= fine; ++i)
        table_.push_back(point(i, 1));
    for (long i = 0; i <= points / TAIL_PS + 1; ++i)
        tail_.push_back(point(i * TAIL_PS, TAIL_PS));
    span_ps_ = points - 1;
    final_ = step.back();
    if (!(final_ > 0))
        throw ModelError("the step response at the sampler inputs does not settle above zero");

    // crossing at half the settled swing
    long crossing = 0;
    while (crossing < points && step[crossing] < final_ / 2)
        ++crossing;
    if (crossing == 0 || crossing >= points)
        throw ModelError("the step response never crosses half its final value");
    delay_ps_ = crossing - 1 + (final_ / 2 - step[crossing - 1]) / (step[crossing] - step[crossing - 1]);

    // start_ui = 0 puts D0's instant at code 0 half a UI after a step's half-swing crossing
    grid_ps_ = reference_ps - delay_ps_ - UI_PS / 2;
    grid_ps_ -= std::ceil((grid_ps_ + span_ps_ + 2 * CLOCK_PS) / UI_PS) * UI_PS;
    next_ps_ = grid_ps_;

    std::seed_seq seeds{static_cast<unsigned long>(seed), 0x6c696e65UL};
    std::vector<std::uint32_t> words(8);
    seeds.generate(words.begin(), words.end());
    jitter_rng_.seed(words[0] | (static_cast<std::uint64_t>(words[1]) << 32));
    walk_rng_.seed(words[2] | (static_cast<std::uint64_t>(words[3]) << 32));
    payload_rng_.seed(words[4] | (static_cast<std::uint64_t>(words[5]) << 32));
    noise_rng_.seed(words[6] | (static_cast<std::uint64_t>(words[7]) << 32));
}

int LineSource::next_level() {
    if (settings.mode == 3)
        return (payload_rng_() >> 63) ? 1 : -1;

    // PRBS7, x^7 + x^6 + 1, as fukari/tx.py sends it
    unsigned bit = ((prbs_ >> 6) ^ (prbs_ >> 5)) & 1;
    prbs_ = ((prbs_ << 1) | bit) & 0x7F;
    return bit ? 1 : -1;
}

void LineSource::extend(double time_ps) {
    // SJ and the walk move a bit by far less than the 4 UI of room
    while (next_ps_ + shift_ps_ + walk_ps_ <= time_ps + 4 * UI_PS + 0.5 * settings.sj_uipp * UI_PS) {
        double sj = settings.sj_uipp > 0
                        ? 0.5 * settings.sj_uipp * UI_PS * std::sin(2 * M_PI * settings.sj_hz * 1e-12 * grid_ps_)
                        : 0.0;

        // accumulated clock jitter steps once an update
        if (grid_ps_ >= walk_next_ps_) {
            if (settings.walk_ui > 0) {
                double draw = normal_(walk_rng_);
                walk_ps_ += settings.walk_ui * UI_PS * draw;
                walk_squares_ += draw * draw * settings.walk_ui * settings.walk_ui;
                ++walk_count_;
            }
            walk_next_ps_ = grid_ps_ + UPDATE_PS;
        }
        double phase = shift_ps_ + (next_ps_ - grid_ps_) + sj + walk_ps_;
        double nominal = grid_ps_ + phase;
        double jitter = 0.0;
        if (settings.rj_ui > 0) {
            double draw = normal_(jitter_rng_) * settings.rj_ui;
            jitter = draw * UI_PS;
            rj_sum_ += draw;
            rj_squares_ += draw * draw;
            ++rj_count_;
        }
        if (settings.mode == 0 || settings.mode == 3) {
            int level = next_level();
            bits_.push_back({nominal, phase, level});
            if (level != last_level_)
                edges_.push_back({nominal + jitter, nominal, 0.5 * (level - last_level_)});
            last_level_ = level;
        }
        next_ps_ += UI_PS * (1.0 - settings.ppm * 1e-6);
        grid_ps_ += UI_PS;
    }
}

void LineSource::set_mode(int mode, double time_ps) {
    settings.mode = mode;

    // a new payload starts from an idle line
    bits_.clear();
    edges_.clear();
    first_edge_ = recent_ = far_end_ = 0;
    before_ = last_level_ = 0;
    near_ = far_ = Tail{};
    while (next_ps_ + shift_ps_ + walk_ps_ < time_ps) {
        next_ps_ += UI_PS * (1.0 - settings.ppm * 1e-6);
        grid_ps_ += UI_PS;
    }
}

inline LineSource::Point LineSource::lookup(double tau) const {
    if (tau <= 0)
        return {0.0, 0.0, 0.0};
    long i = static_cast<long>(tau);
    if (i + 1 >= static_cast<long>(table_.size()))
        return lookup_tail(tau);
    float f = static_cast<float>(tau - i);
    const Point &a = table_[i], &b = table_[i + 1];
    return {a.value + f * (b.value - a.value), a.slope + f * (b.slope - a.slope), a.bend};
}

inline LineSource::Point LineSource::lookup_tail(double tau) const {
    if (tau >= span_ps_)
        return {static_cast<float>(final_), 0.0, 0.0};
    double position = std::max(tau, 0.0) / TAIL_PS;
    long i = static_cast<long>(position);
    float f = static_cast<float>(position - i);
    const Point &a = tail_[i], &b = tail_[i + 1];
    return {a.value + f * (b.value - a.value), a.slope + f * (b.slope - a.slope), a.bend + f * (b.bend - a.bend)};
}

void LineSource::refresh(double time_ps) {
    // the slow tail of older edges is summed now and then, and followed by its Taylor series between
    if (!(time_ps >= far_.time && time_ps < far_.time + FAR_EVERY_PS)) {
        while (first_edge_ < edges_.size() && edges_[first_edge_].time < time_ps - span_ps_ - 2 * FAR_EVERY_PS)
            before_ += static_cast<int>(2 * edges_[first_edge_++].weight);
        if (first_edge_ > 4096) {
            edges_.erase(edges_.begin(), edges_.begin() + first_edge_);
            first_edge_ = 0;
        }
        while (bits_.size() > 64 && bits_.front().nominal < time_ps - 16 * UI_PS)
            bits_.pop_front();
        far_ = {time_ps, before_ * final_ / 2, 0.0, 0.0};
        far_end_ = sum_tail(far_, first_edge_, time_ps - FAR_PS);
    }
    near_ = {time_ps, 0.0, 0.0, 0.0};
    recent_ = sum_tail(near_, far_end_, time_ps - RECENT_PS);
}

size_t LineSource::sum_tail(Tail &tail, size_t from, double before) const {
    size_t i = from;
    for (; i < edges_.size() && edges_[i].time < before; ++i) {
        Point point = lookup_tail(tail.time - edges_[i].time);
        tail.value += edges_[i].weight * point.value;
        tail.slope += edges_[i].weight * point.slope;
        tail.bend += edges_[i].weight * point.bend;
    }
    return i;
}

Sample LineSource::at(double time_ps, bool data, bool estimate) {
    Sample sample;
    if (settings.mode == 1)
        return sample;
    if (settings.mode == 2) {
        sample.volts = settings.dead_noise_mv * 1e-3 * normal_(noise_rng_);
        return sample;
    }
    extend(time_ps);
    if (!(time_ps >= near_.time && time_ps < near_.time + NEAR_EVERY_PS))
        refresh(time_ps);

    double linear = near_.at(time_ps) + far_.at(time_ps);
    double nominal = linear;
    for (size_t i = recent_; i < edges_.size(); ++i) {
        const Edge &edge = edges_[i];
        if (edge.nominal > time_ps + UI_PS)
            break;
        linear += edge.weight * lookup(time_ps - edge.time).value;
        if (estimate)
            nominal += edge.weight * lookup(time_ps - edge.nominal).value;
    }
    sample.volts = ctle_.limit(linear);
    if (estimate) {
        sample.linear = nominal;
        sample.nominal = ctle_.limit(nominal);
    }

    // line bit under a data sampler's instant, and its transitions
    for (size_t i = data ? bits_.size() : 0; i-- > 0;) {
        const Bit &bit = bits_[i];
        if (bit.nominal + delay_ps_ > time_ps)
            continue;
        if (i + 1 < bits_.size() && bits_[i + 1].nominal + delay_ps_ > time_ps) {
            sample.bit = bit.level > 0;
            if (i > 0 && bits_[i - 1].level != bit.level)
                sample.edge_time[0] = bit.nominal, sample.edge_weight[0] = 0.5 * (bit.level - bits_[i - 1].level);
            if (bits_[i + 1].level != bit.level)
                sample.edge_time[1] = bits_[i + 1].nominal, sample.edge_weight[1] = 0.5 * (bits_[i + 1].level - bit.level);
        }
        break;
    }
    return sample;
}

// Shift of one transition of the sampled bit (0 later into it, 1 earlier out of it) that turns the decision
// at the nominal voltage, or infinity beyond limit_ps.
double LineSource::fail_shift_ps(const Sample &sample, double time_ps, int side, double threshold,
                                 double limit_ps) const {
    double weight = sample.edge_weight[side];
    if (weight == 0 || sample.bit < 0)
        return INFINITY;
    double tau = time_ps - sample.edge_time[side];
    double base = lookup(tau).value;
    int sign = sample.bit ? 1 : -1;
    auto margin = [&](double shift) {
        double moved = lookup(side == 0 ? tau - shift : tau + shift).value;
        return sign * (ctle_.limit(sample.linear + weight * (moved - base)) - threshold);
    };
    if (margin(limit_ps) > 0)
        return INFINITY;
    if (margin(0.0) <= 0)
        return 0.0;
    double low = 0.0, high = limit_ps;
    for (int i = 0; i < 16; ++i) {
        double middle = 0.5 * (low + high);
        (margin(middle) > 0 ? low : high) = middle;
    }
    return high;
}

double LineSource::phase_ps(double time_ps) {
    extend(time_ps);
    for (auto bit = bits_.rbegin(); bit != bits_.rend(); ++bit)
        if (bit->nominal <= time_ps)
            return bit->phase;
    return shift_ps_ + (next_ps_ - grid_ps_) + walk_ps_;
}

double LineSource::rj_sigma_ui() const {
    if (rj_count_ < 2)
        return 0.0;
    double mean = rj_sum_ / rj_count_;
    return std::sqrt(std::max(rj_squares_ / rj_count_ - mean * mean, 0.0));
}

double LineSource::walk_sigma_ui() const {
    return walk_count_ ? std::sqrt(walk_squares_ / walk_count_) : 0.0;
}

Sample WaveSource::at(double time_ps, bool, bool) {
    double position = time_ps / step_ps_ - first_;
    long i = static_cast<long>(std::floor(position));
    if (i < 0 || i + 1 >= static_cast<long>(samples_.size()))
        throw ModelError("a sampling instant falls outside the waveform kept");
    double f = position - i;
    Sample sample;
    sample.volts = samples_[i] + f * (samples_[i + 1] - samples_[i]);
    return sample;
}

bool WaveSource::available(double time_ps) const {
    // a sample to spare against rounding between this and at()
    return time_ps / step_ps_ + 2 < first_ + static_cast<double>(samples_.size());
}

void WaveSource::append(const double *wave, long size) {
    samples_.insert(samples_.end(), wave, wave + size);

    // keep 64 ns, well past the oldest sample that a word needs
    long keep = static_cast<long>(64000.0 / step_ps_) + 2;
    while (static_cast<long>(samples_.size()) > keep) {
        samples_.pop_front();
        ++first_;
    }
}

}  // namespace fukari
