// IBIS-AMI entry points (IBIS specification version 7, section 10): 1 for success, 0 for failure
#include <cctype>
#include <cmath>
#include <algorithm>
#include <cstring>

#include "model.hpp"

#define FK_EXPORT extern "C" __attribute__((visibility("default")))

namespace fukari {

namespace {

// (root (name value) ...) with string, number or symbol values
struct Leaf {
    std::string name, value;
    bool quoted;
};

class ParameterString {
public:
    explicit ParameterString(const char *text) : text_(text ? text : "") {}

    std::vector<Leaf> parse() {
        std::vector<Leaf> leaves;
        expect('(');
        std::string root = atom();
        if (root.empty())
            fail("no root name");
        skip();
        while (peek() == '(') {
            ++at_;
            std::string name = atom();
            if (name.empty())
                fail("a parameter has no name");
            skip();
            if (peek() == '(')
                fail("parameter " + name + " is a branch; the model takes only leaves");
            bool quoted = peek() == '"';
            std::string value = quoted ? string() : atom();
            if (value.empty() && !quoted)
                fail("parameter " + name + " has no value");
            skip();
            if (peek() != ')')
                fail("parameter " + name + " has more than one value");
            ++at_;
            leaves.push_back({name, value, quoted});
            skip();
        }
        expect(')');
        skip();
        if (at_ != text_.size())
            fail("text after the closing parenthesis");
        return leaves;
    }

private:
    [[noreturn]] void fail(const std::string &what) const {
        throw ModelError("AMI parameters: " + what + " at character " + std::to_string(at_));
    }
    void skip() {
        while (at_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[at_])))
            ++at_;
    }
    char peek() const { return at_ < text_.size() ? text_[at_] : '\0'; }
    void expect(char c) {
        skip();
        if (peek() != c)
            fail(std::string("expected '") + c + "'");
        ++at_;
    }
    std::string atom() {
        skip();
        size_t start = at_;
        while (at_ < text_.size() && !std::isspace(static_cast<unsigned char>(text_[at_])) && text_[at_] != '(' &&
               text_[at_] != ')' && text_[at_] != '"')
            ++at_;
        return text_.substr(start, at_ - start);
    }
    std::string string() {
        size_t start = ++at_;
        while (at_ < text_.size() && text_[at_] != '"')
            ++at_;
        if (at_ == text_.size())
            fail("unterminated string");
        return text_.substr(start, at_++ - start);
    }

    std::string text_;
    size_t at_ = 0;
};

double number(const Leaf &leaf, double low, double high, bool integer) {
    char *end = nullptr;
    double value = leaf.quoted ? NAN : std::strtod(leaf.value.c_str(), &end);
    if (leaf.quoted || *end != '\0' || !std::isfinite(value))
        throw ModelError("AMI parameter " + leaf.name + ": '" + leaf.value + "' is not a number");
    if (value < low || value > high || (integer && value != std::floor(value)))
        throw ModelError("AMI parameter " + leaf.name + ": " + leaf.value + " is outside its range");
    return value;
}

struct Model {
    std::unique_ptr<Lane> lane;
    std::unique_ptr<Ctle> ctle;
    double step_ps = 0.0;
    long per_bit = 0;
    long samples = 0;
    std::deque<double> clock_times;
    std::string message, out;
    bool failed = false;
};

// the last AMI_Init failure, for GetWave calls that still come without a model
thread_local std::string init_message, init_out;

}  // namespace

}  // namespace fukari

using namespace fukari;

FK_EXPORT long AMI_Init(double *impulse_matrix, long row_size, long aggressors, double sample_interval,
                        double bit_time, char *AMI_parameters_in, char **AMI_parameters_out,
                        void **AMI_memory_handle, char **msg) {
    auto model = std::make_unique<Model>();
    try {
        if (AMI_memory_handle)
            *AMI_memory_handle = nullptr;
        auto leaves = ParameterString(AMI_parameters_in).parse();
        std::string corner = "tt", path;
        int code = -1;
        unsigned long seed = 1;
        double clock_offset_ps = 0.0;
        Loop loop;
        double noise_mv = -1.0;
        for (const Leaf &leaf : leaves) {
            if (leaf.name == "corner") {
                corner = leaf.value;
            } else if (leaf.name == "parameter_file") {
                if (!leaf.quoted)
                    throw ModelError("AMI parameter parameter_file must be a quoted file name");
                path = leaf.value;
            } else if (leaf.name == "code") {
                code = static_cast<int>(number(leaf, -1, CODES - 1, true));
            } else if (leaf.name == "seed") {
                seed = static_cast<unsigned long>(number(leaf, 0, 4294967295.0, true));
            } else if (leaf.name == "clock_offset_ps") {
                clock_offset_ps = number(leaf, 0, CLOCK_PS, false);
            } else if (leaf.name == "kp") {
                loop.kp = static_cast<int>(number(leaf, 1, 2, true));
            } else if (leaf.name == "ki") {
                loop.ki = static_cast<int>(number(leaf, 0, 255, true));
            } else if (leaf.name == "integ_limit") {
                loop.integ_limit = static_cast<int>(number(leaf, 0, 2047, true));
            } else if (leaf.name == "noise_mv") {
                noise_mv = number(leaf, 0, 100, false);
            } else {
                throw ModelError("AMI parameter " + leaf.name + " is not one of this model's");
            }
        }

        if (!(sample_interval > 0) || !(bit_time > 0))
            throw ModelError("sample_interval and bit_time must be positive");
        if (std::fabs(bit_time * 1e12 - UI_PS) > 0.5)
            throw ModelError("bit_time must be 500 ps: the lane runs at 2 Gb/s");
        double per_bit = bit_time / sample_interval;
        if (std::fabs(per_bit - std::round(per_bit)) > 1e-6 * per_bit || std::round(per_bit) < 4)
            throw ModelError("bit_time must be a whole number (4 or more) of sample intervals");
        if (!impulse_matrix || row_size <= 0 || aggressors < 0)
            throw ModelError("the impulse response is empty");
        for (long i = 0; i < row_size * (aggressors + 1); ++i)
            if (!std::isfinite(impulse_matrix[i]))
                throw ModelError("the impulse response is not finite at sample " + std::to_string(i));

        // a parameter file, when given, takes the place of the corner's built-in set
        auto parameters = path.empty() ? Parameters::corner(corner) : Parameters::read(path);
        model->step_ps = sample_interval * 1e12;
        model->per_bit = std::lround(per_bit);
        model->lane = std::make_unique<Lane>(parameters, seed, model->step_ps, clock_offset_ps);
        model->lane->settings = loop;
        if (noise_mv >= 0)
            model->lane->noise_mv = noise_mv;
        if (code >= 0)
            model->lane->fix_code(code);
        model->ctle = std::make_unique<Ctle>(parameters);
        model->ctle->prepare(model->step_ps);

        // statistical flow: each row through the linear part of the front end
        Ctle filter = *model->ctle;
        for (long row = 0; row <= aggressors; ++row) {
            double *impulse = impulse_matrix + row * row_size;
            filter.reset(0.0);
            for (long i = 0; i < row_size; ++i)
                impulse[i] = filter.run(impulse[i]);
        }

        init_message.clear();
        init_out.clear();
        model->message = "fukari: " + parameters.path() + (code >= 0 ? ", code " + std::to_string(code) : ", loop");
        model->out = "(fukari)";
        if (AMI_parameters_out)
            *AMI_parameters_out = model->out.data();
        if (msg)
            *msg = model->message.data();
        if (AMI_memory_handle)
            *AMI_memory_handle = model.release();
        return 1;
    } catch (const std::exception &failure) {
        init_message = std::string("fukari: ") + failure.what();
        init_out = "(fukari (error \"AMI_Init: " + std::string(failure.what()) + "\"))";
        if (msg)
            *msg = init_message.data();
        if (AMI_parameters_out)
            *AMI_parameters_out = init_out.data();
        return 0;
    }
}

FK_EXPORT long AMI_GetWave(double *wave, long wave_size, double *clock_times, char **AMI_parameters_out,
                           void *AMI_memory) {
    auto *model = static_cast<Model *>(AMI_memory);
    if (clock_times)
        clock_times[0] = -1.0;
    if (!model) {
        if (AMI_parameters_out) {
            if (init_out.empty())
                init_out = "(fukari (error \"AMI_GetWave: no model, AMI_Init was not called\"))";
            *AMI_parameters_out = init_out.data();
        }
        return 0;
    }

    // a failed block leaves the lane part way through a word, so every later call fails too
    if (model->failed) {
        if (AMI_parameters_out)
            *AMI_parameters_out = model->out.data();
        return 0;
    }
    bool touched = false;
    try {
        if (!wave || wave_size <= 0)
            throw ModelError("the waveform is empty");
        if (wave_size % model->per_bit)
            throw ModelError("the waveform is truncated: " + std::to_string(wave_size) +
                             " samples are not a whole number of bits of " + std::to_string(model->per_bit));
        for (long i = 0; i < wave_size; ++i)
            if (!std::isfinite(wave[i]))
                throw ModelError("the waveform is not finite at sample " + std::to_string(i));

        touched = true;
        Ctle &ctle = *model->ctle;
        if (model->samples == 0)
            ctle.reset(wave[0]);
        for (long i = 0; i < wave_size; ++i)
            wave[i] = ctle.limit(ctle.run(wave[i]));
        // the lane keeps only the last 64 ns, so it takes the block 16 ns at a time
        long chunk = std::max(1L, static_cast<long>(16000.0 / model->step_ps));
        for (long first = 0; first < wave_size; first += chunk) {
            model->lane->append(wave + first, std::min(chunk, wave_size - first));
            while (model->lane->loop_step(nullptr, nullptr, nullptr)) {
            }
        }
        model->samples += wave_size;
        for (double instant : model->lane->take_instants())
            model->clock_times.push_back((instant - UI_PS / 2) * 1e-12);

        // one clock time a bit at most, the rest waits for the next call
        if (clock_times) {
            long room = wave_size / model->per_bit, written = 0;
            while (written < room && !model->clock_times.empty()) {
                clock_times[written++] = model->clock_times.front();
                model->clock_times.pop_front();
            }
            clock_times[written] = -1.0;
        }
        char text[96];
        std::snprintf(text, sizeof text, "(fukari (code %d) (clock_ui %.6f))",
                      static_cast<int>(model->lane->get("code")), model->lane->get("clock_ui"));
        model->out = text;
        if (AMI_parameters_out)
            *AMI_parameters_out = model->out.data();
        return 1;
    } catch (const std::exception &failure) {
        model->failed = touched;
        model->message = failure.what();
        model->out = "(fukari (error \"" + model->message + "\"))";
        if (AMI_parameters_out)
            *AMI_parameters_out = model->out.data();
        return 0;
    }
}

FK_EXPORT long AMI_Close(void *AMI_memory) {
    delete static_cast<Model *>(AMI_memory);
    return 1;
}
