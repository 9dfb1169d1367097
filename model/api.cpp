// Settings, figures and the word-by-word C interface
#include <algorithm>
#include <cmath>
#include <cstdio>

#include "model.hpp"

#define FK_EXPORT extern "C" __attribute__((visibility("default")))

namespace fukari {

namespace {

double checked(const std::string &name, double value, double low, double high) {
    if (!std::isfinite(value) || value < low || value > high)
        throw ModelError(name + " = " + std::to_string(value) + " is outside " + std::to_string(low) + " to " +
                         std::to_string(high));
    return value;
}

int whole(const std::string &name, double value, double low, double high) {
    checked(name, value, low, high);
    if (value != std::floor(value))
        throw ModelError(name + " must be a whole number");
    return static_cast<int>(value);
}

}  // namespace

void Lane::set(const std::string &name, double value) {
    static const char *samplers[SAMPLERS] = {"d0", "d1", "e0", "e1"};
    for (int i = 0; i < SAMPLERS; ++i)
        if (name == std::string("offset_") + samplers[i] + "_mv") {
            offset_mv[i] = checked(name, value, -500, 500);
            return;
        }
    if (name == "noise_mv") {
        noise_mv = checked(name, value, 0, 100);
    } else if (name == "kp") {
        settings.kp = whole(name, value, 1, 2);
    } else if (name == "ki") {
        settings.ki = whole(name, value, 0, 255);
    } else if (name == "integ_limit") {
        settings.integ_limit = whole(name, value, 0, 2047);
    } else if (name == "density_floor") {
        settings.density_floor = whole(name, value, 0, 128);
    } else if (name == "extra_latency") {
        settings.extra_latency = whole(name, value, 0, 64);
    } else if (name == "tristate") {
        settings.tristate = whole(name, value, 0, 1);
    } else if (name == "code") {
        force_code(whole(name, value, 0, CODES - 1));
    } else if (name == "count") {
        counting_ = whole(name, value, 0, 1);
        if (counting_) {
            bits_ = errors_ = late_data_ = late_edges_ = edge_samples_ = 0;
            ber_sum_ = ber_late_sum_ = ber_timing_sum_ = 0.0;
            words_ = boundaries_ = transitions_ = bad_edges_ = 0;
            run_sign_ = run_length_ = run_high_ = run_low_ = 0;
            latency_sum_ = latency_max_ = 0.0;
            latency_count_ = 0;
        }
    } else if (!line_) {
        throw ModelError("no setting " + name + " while GetWave supplies the line");
    } else if (name == "ppm") {
        line_->settings.ppm = checked(name, value, -10000, 10000);
    } else if (name == "sj_uipp") {
        line_->settings.sj_uipp = checked(name, value, 0, 100);
    } else if (name == "sj_hz") {
        line_->settings.sj_hz = checked(name, value, 1, 1e9);
    } else if (name == "rj_ui") {
        line_->settings.rj_ui = checked(name, value, 0, 0.2);
    } else if (name == "walk_ui") {
        line_->settings.walk_ui = checked(name, value, 0, 0.2);
    } else if (name == "dead_noise_mv") {
        line_->settings.dead_noise_mv = checked(name, value, 0, 1000);
    } else if (name == "start_ui") {
        checked(name, value, -1000, 1000);
        line_->shift((value - line_->settings.start_ui) * UI_PS);
        line_->settings.start_ui = value;
    } else if (name == "line") {
        int mode = whole(name, value, 0, 3);
        double frontier = clock_offset_ps_ + next_cycle_ * CLOCK_PS + data_clock_.rise;
        line_->set_mode(mode, frontier);
    } else {
        throw ModelError("no setting " + name);
    }
}

double Lane::get(const std::string &name) const {
    auto share = [](double part, double whole) { return whole > 0 ? part / whole : 0.0; };
    if (name == "ber_estimate")
        return share(ber_sum_, bits_);
    if (name == "ber_late")
        return share(ber_late_sum_, bits_);
    if (name == "ber_timing")
        return share(ber_timing_sum_, bits_);
    if (name == "bits")
        return bits_;
    if (name == "errors")
        return errors_;
    if (name == "late_data")
        return late_data_;
    if (name == "late_edges")
        return late_edges_;
    if (name == "late_edge_share")
        return share(late_edges_, edge_samples_);
    if (name == "words")
        return words_;
    if (name == "transition_density")
        return share(transitions_, boundaries_);
    if (name == "bad_edges")
        return bad_edges_;
    if (name == "vote_run_high")
        return run_high_;
    if (name == "vote_run_low")
        return run_low_;
    if (name == "latency_updates")
        return latency_max_;
    if (name == "latency_mean_updates")
        return share(latency_sum_, latency_count_);
    if (name == "psi")
        return settings.ki > 0 ? 2.0 * settings.kp * 1024 / settings.ki : INFINITY;
    if (name == "code")
        return data_clock_.code;
    if (name == "clock_ui")
        return clock_ui_;
    if (name == "line_ui")
        return line_ui_;
    if (name == "aperture_ps")
        return aperture_ps_;
    if (name == "regen_tau_ps")
        return regen_tau_ps_;
    if (name == "late_input_mv")
        return late_input_mv_;
    if (name == "noise_mv")
        return noise_mv;
    if (name == "dc_gain")
        return ctle_.dc_gain();
    if (line_) {
        if (name == "rj_ui_actual")
            return line_->rj_sigma_ui();
        if (name == "walk_ui_actual")
            return line_->walk_sigma_ui();
        if (name == "crossing_delay_ps")
            return line_->crossing_delay_ps();
        if (name == "settled_mv")
            return line_->settled_volts() * 1e3;
    }
    throw ModelError("no figure " + name);
}

}  // namespace fukari

using fukari::ModelError;

struct fk_lane {
    std::unique_ptr<fukari::Lane> lane;
    std::string error;
};

namespace {

template <typename Action>
int guarded(fk_lane *lane, Action action) {
    if (!lane)
        return -1;
    try {
        action();
        lane->error.clear();
        return 0;
    } catch (const std::exception &failure) {
        lane->error = failure.what();
        return -1;
    }
}

}  // namespace

FK_EXPORT fk_lane *fk_lane_open(const char *params_path, unsigned long seed, char *error, int error_size) {
    try {
        if (!params_path)
            throw ModelError("no parameter file given");
        auto parameters = fukari::Parameters::read(params_path);
        auto lane = new fk_lane;
        lane->lane = std::make_unique<fukari::Lane>(parameters, seed, 0.0, 0.0);
        return lane;
    } catch (const std::exception &failure) {
        if (error && error_size > 0)
            std::snprintf(error, error_size, "%s", failure.what());
        return nullptr;
    }
}

FK_EXPORT int fk_lane_set(fk_lane *lane, const char *name, double value) {
    return guarded(lane, [&] { lane->lane->set(name ? name : "", value); });
}

FK_EXPORT int fk_lane_step(fk_lane *lane, unsigned pid_therm, unsigned pid_sign, unsigned pie_therm, unsigned pie_sign,
                           const unsigned trim[4], int cal_en, unsigned *data, unsigned *edge) {
    return guarded(lane, [&] {
        int data_code = fukari::decode_steering(pid_therm, pid_sign);
        int edge_code = fukari::decode_steering(pie_therm, pie_sign);
        if (data_code < 0 || edge_code < 0) {
            char text[160];
            std::snprintf(text, sizeof text, "illegal steering: %s therm 0x%x sign %u",
                          data_code < 0 ? "pid" : "pie", data_code < 0 ? pid_therm : pie_therm,
                          data_code < 0 ? pid_sign : pie_sign);
            throw ModelError(text);
        }
        if (!trim || !data || !edge)
            throw ModelError("fk_lane_step needs trim, data and edge");
        int trims[fukari::SAMPLERS];
        for (int i = 0; i < fukari::SAMPLERS; ++i) {
            if (trim[i] > 0xFF)
                throw ModelError("trim " + std::to_string(i) + " is wider than 8 bits");
            int magnitude = trim[i] & 0x7F;
            trims[i] = (trim[i] & 0x80) ? -magnitude : magnitude;
        }
        lane->lane->step(data_code, edge_code, trims, cal_en != 0, *data, *edge);
    });
}

FK_EXPORT int fk_lane_sent(fk_lane *lane, unsigned *bits) {
    return guarded(lane, [&] {
        if (!bits)
            throw ModelError("fk_lane_sent needs bits");
        if (!lane->lane->sent(*bits))
            throw ModelError("the line carries no bits under the last word");
    });
}

FK_EXPORT int fk_lane_loop(fk_lane *lane, int updates, double *clock_ui, double *line_ui, int *votes) {
    return guarded(lane, [&] {
        if (updates < 0)
            throw ModelError("updates must not be negative");
        for (int k = 0; k < updates; ++k)
            lane->lane->loop_step(clock_ui ? clock_ui + k : nullptr, line_ui ? line_ui + k : nullptr,
                                  votes ? votes + k : nullptr);
    });
}

FK_EXPORT int fk_lane_get(fk_lane *lane, const char *name, double *value) {
    return guarded(lane, [&] {
        if (!value)
            throw ModelError("fk_lane_get needs value");
        *value = lane->lane->get(name ? name : "");
    });
}

FK_EXPORT const char *fk_lane_error(fk_lane *lane) { return lane ? lane->error.c_str() : "no lane"; }

FK_EXPORT void fk_lane_close(fk_lane *lane) { delete lane; }

FK_EXPORT void fk_filter_update(fk_filter *filter, int vote, int transitions) {
    fk_filter &f = *filter;
    int v = (vote > 0) - (vote < 0);

    // binary code, one update behind
    f.code = (f.code + f.moved) & (fukari::CODES - 1);

    // proportional path
    int proportional = f.fraction + v * f.kp;
    int proportional_step = proportional >= 4 ? 1 : proportional < 0 ? -1 : 0;

    // integral step, or the one that waited
    int request = f.carry_top - f.sign_top + f.pending;
    bool defer = proportional_step != 0 && proportional_step == request;
    int step = defer ? proportional_step : proportional_step + request;
    f.fraction = proportional & 3;
    f.pending = defer ? request : 0;
    fukari::step_steering(f.therm, f.sign, step);
    f.moved = step;

    // fine accumulator in 2-bit slices
    unsigned integ = static_cast<unsigned>(f.integ) & 0xFFF;
    int carry_in[6] = {0, f.carry[0], f.carry[1], f.carry[2], f.carry[3], f.carry[4]};
    for (int i = 0; i < 6; ++i) {
        int sum = f.fine[i] + static_cast<int>((integ >> (2 * i)) & 3) + carry_in[i];
        f.fine[i] = sum & 3;
        (i < 5 ? f.carry[i] : f.carry_top) = sum >> 2;
    }
    f.sign_top = f.integ < 0;

    // frequency register, once a batch from the batch before
    if (f.slot == 3) {
        int batch_sum = 0;
        for (int count : f.batch_transitions)
            batch_sum += count;
        int recent = batch_sum + f.history[0] + f.history[1] + f.history[2];
        if (recent >= f.density_floor)
            f.integ = std::clamp(f.integ + f.batch_votes * f.ki, -f.integ_limit, f.integ_limit);
        f.history[2] = f.history[1];
        f.history[1] = f.history[0];
        f.history[0] = batch_sum;
    }

    // batch of four updates
    if (f.slot == 3) {
        f.batch_votes = f.vote_sum + v;
        f.vote_sum = 0;
        std::copy(f.word_transitions, f.word_transitions + 3, f.batch_transitions);
        f.batch_transitions[3] = transitions;
    } else {
        f.vote_sum += v;
    }
    f.word_transitions[0] = f.word_transitions[1];
    f.word_transitions[1] = f.word_transitions[2];
    f.word_transitions[2] = transitions;
    f.slot = (f.slot + 1) & 3;
}
