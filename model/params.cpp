// Parameter file and the front-end filter
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

#include "model.hpp"

namespace fukari {

Parameters Parameters::read(const std::string &path) {
    std::ifstream file(path);
    if (!file)
        throw ModelError(path + ": cannot open the parameter file");
    return parse(file, path);
}

Parameters Parameters::corner(const std::string &name) {
    const char *text = corner_text(name);
    if (!text)
        throw ModelError("corner '" + name + "' is not one of tt, ss_hot, ss_cold and ff_cold");
    std::istringstream stream(text);
    return parse(stream, "corner " + name);
}

Parameters Parameters::parse(std::istream &file, const std::string &path) {
    Parameters parameters;
    parameters.path_ = path;
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        auto hash = line.find('#');
        if (hash != std::string::npos)
            line.erase(hash);
        std::istringstream words(line);
        std::string name, equals, word;
        if (!(words >> name))
            continue;
        std::string where = path + ":" + std::to_string(number) + ": ";
        if (!(words >> equals) || equals != "=")
            throw ModelError(where + "expected 'name = value ...'");
        std::vector<double> values;
        while (words >> word) {
            char *end = nullptr;
            errno = 0;
            double value = std::strtod(word.c_str(), &end);
            if (*end != '\0' || errno == ERANGE || !std::isfinite(value))
                throw ModelError(where + "'" + word + "' is not a finite number");
            values.push_back(value);
        }
        if (values.empty())
            throw ModelError(where + name + " has no value");
        if (parameters.table_.count(name))
            throw ModelError(where + name + " is given twice");
        parameters.table_[name] = values;
    }
    if (parameters.table_.empty())
        throw ModelError(path + ": no parameters");
    return parameters;
}

bool Parameters::has(const std::string &name) const { return table_.count(name) != 0; }

const std::vector<double> &Parameters::values(const std::string &name, size_t count) const {
    auto found = table_.find(name);
    if (found == table_.end())
        throw ModelError(path_ + ": no parameter " + name);
    if (count && found->second.size() != count)
        throw ModelError(path_ + ": " + name + " has " + std::to_string(found->second.size()) +
                         " values, expected " + std::to_string(count));
    return found->second;
}

double Parameters::value(const std::string &name) const { return values(name, 1)[0]; }

Ctle::Ctle(const Parameters &parameters) {
    const auto &poles = parameters.values("ctle_poles");
    const auto &residues = parameters.values("ctle_residues");
    if (poles.size() % 2 || poles.size() != residues.size())
        throw ModelError("ctle_poles and ctle_residues must be equal lists of real, imaginary pairs");

    // rad/s to rad/ps
    for (size_t i = 0; i < poles.size(); i += 2) {
        std::complex<double> pole(poles[i] * 1e-12, poles[i + 1] * 1e-12);
        if (pole.real() >= 0)
            throw ModelError("ctle_poles: pole " + std::to_string(i / 2) + " is not in the left half plane");
        poles_.push_back(pole);
        residues_.emplace_back(residues[i] * 1e-12, residues[i + 1] * 1e-12);
    }
    direct_ = parameters.value("ctle_direct");
    swing_ = parameters.value("ctle_swing_mv") * 1e-3;
    order_ = parameters.value("ctle_limit_order");
    if (swing_ <= 0 || order_ < 0.5 || order_ > 20)
        throw ModelError("ctle_swing_mv must be positive and ctle_limit_order within 0.5 to 20");
    state_.assign(poles_.size(), 0.0);

    // limiter tabulated to eight times its level, odd, exact beyond
    const int points = 8192;
    limit_step_ = 8 * swing_ / points;
    for (int i = 0; i <= points + 1; ++i) {
        double u = std::pow(i * limit_step_ / swing_, order_);
        limit_table_.push_back(i * limit_step_ * std::pow(1.0 + u, -1.0 / order_));
        slope_table_.push_back(std::pow(1.0 + u, -1.0 / order_ - 1.0));
    }
}

void Ctle::prepare(double step_ps) {
    if (!(step_ps > 0))
        throw ModelError("the filter step must be positive");
    decay_.clear();
    weight_now_.clear();
    weight_last_.clear();
    for (auto pole : poles_) {
        std::complex<double> z = pole * step_ps;
        std::complex<double> a = std::exp(z), b0, b1;

        // series near z = 0, where the closed forms cancel
        if (std::abs(z) < 1e-4) {
            b0 = step_ps * (1.0 + z / 2.0 + z * z / 6.0);
            b1 = step_ps * (0.5 + z / 6.0 + z * z / 24.0);
        } else {
            b0 = (a - 1.0) / pole;
            b1 = (a - 1.0 - z) / (pole * z);
        }
        decay_.push_back(a);
        weight_last_.push_back(b0 - b1);
        weight_now_.push_back(b1);
    }
}

void Ctle::reset(double input) {
    for (size_t i = 0; i < poles_.size(); ++i)
        state_[i] = -input / poles_[i];
    last_ = input;
}

double Ctle::run(double input) {
    double output = direct_ * input;
    for (size_t i = 0; i < poles_.size(); ++i) {
        state_[i] = decay_[i] * state_[i] + weight_last_[i] * last_ + weight_now_[i] * input;
        output += (residues_[i] * state_[i]).real();
    }
    last_ = input;
    return output;
}

// x / (1 + |x / L|^n)^(1/n)
double Ctle::limit(double linear) const {
    double position = std::fabs(linear) / limit_step_;
    if (position >= limit_table_.size() - 2)
        return linear * std::pow(1.0 + std::pow(std::fabs(linear / swing_), order_), -1.0 / order_);
    long i = static_cast<long>(position);
    double value = limit_table_[i] + (position - i) * (limit_table_[i + 1] - limit_table_[i]);
    return linear < 0 ? -value : value;
}

double Ctle::limit_slope(double linear) const {
    double position = std::fabs(linear) / limit_step_;
    if (position >= slope_table_.size() - 2)
        return std::pow(1.0 + std::pow(std::fabs(linear / swing_), order_), -1.0 / order_ - 1.0);
    long i = static_cast<long>(position);
    return slope_table_[i] + (position - i) * (slope_table_[i + 1] - slope_table_[i]);
}

double Ctle::dc_gain() const {
    double gain = direct_;
    for (size_t i = 0; i < poles_.size(); ++i)
        gain -= (residues_[i] / poles_[i]).real();
    return gain;
}

}  // namespace fukari
