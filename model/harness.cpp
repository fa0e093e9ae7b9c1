#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <memory>
#include <set>
#include <sstream>
#include <string>
#include <vector>

#include "Vsoarelle_model.h"
#include "Vsoarelle_model__Dpi.h"
#include "verilated.h"

namespace {

// These follow soarelle_model_pkg in the model.
constexpr double STEP = 0.5e-9;
enum Rule { ANY = 0, POSITIVE = 1, NONNEGATIVE = 2, NONZERO = 3 };
enum SensorKind { SENSOR_FULL = 0, SENSOR_OPEN = 1, SENSOR_DC = 2 };

constexpr double LONGEST_RUN = 1e-3;
constexpr double PI = 3.14159265358979323846;
constexpr int EXIT_ARGUMENT = 2;
constexpr int EXIT_RUN = 3;

struct ParameterFile {
    std::map<std::string, double> values;
    std::set<std::string> asked;
    std::vector<std::string> errors;
};

ParameterFile parameters;

bool parse_number(const std::string& text, double& value) {
    if (text.empty() || std::isspace(static_cast<unsigned char>(text[0]))) return false;
    char* end = nullptr;
    errno = 0;
    value = std::strtod(text.c_str(), &end);
    return errno == 0 && end == text.c_str() + text.size() && std::isfinite(value);
}

void read_parameters(const std::string& path) {
    std::ifstream file(path);
    if (!file) {
        parameters.errors.push_back(path + ": cannot open the parameter file");
        return;
    }
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        const std::string where = path + ":" + std::to_string(number) + ": ";
        line = line.substr(0, line.find('#'));
        std::istringstream words(line);
        std::string name, text, extra;
        if (!(words >> name)) continue;
        double value = 0;
        if (!(words >> text) || (words >> extra)) {
            parameters.errors.push_back(where + "expected one name and one value");
        } else if (!parse_number(text, value)) {
            parameters.errors.push_back(where + name + ": not a number: " + text);
        } else if (!parameters.values.emplace(name, value).second) {
            parameters.errors.push_back(where + name + " is given twice");
        }
    }
    if (file.bad()) parameters.errors.push_back(path + ": read error");
}

struct Run {
    std::string params, out;
    int code = 0;
    double frequency = 0, amp_p = 0, amp_n = 0, stop = 0, t_en = -1;
    int sensor = SENSOR_FULL;
    double c0 = 0, rm = 0, lm = 0, cm = 0;
};

const std::set<std::string> ARGUMENTS = {"params", "out", "code", "frequency", "amp_p", "amp_n", "stop",
                                         "t_en", "sensor", "c0", "rm", "lm", "cm"};

bool parse_arguments(int argc, char** argv, Run& run, std::vector<std::string>& errors) {
    std::map<std::string, std::string> given;
    for (int index = 1; index < argc; ++index) {
        const std::string word = argv[index];
        const auto equals = word.find('=');
        if (word.size() < 2 || word[0] != '+' || equals == std::string::npos) {
            errors.push_back(word + ": expected +name=value");
            continue;
        }
        const std::string name = word.substr(1, equals - 1);
        if (!ARGUMENTS.count(name)) {
            errors.push_back(word + ": unknown argument");
        } else if (!given.emplace(name, word.substr(equals + 1)).second) {
            errors.push_back(word + ": +" + name + " is given twice");
        }
    }

    auto number = [&](const std::string& name, double& value, bool positive) {
        const auto found = given.find(name);
        if (found == given.end()) {
            errors.push_back("+" + name + " is missing");
        } else if (!parse_number(found->second, value) || (positive && !(value > 0))) {
            errors.push_back("+" + name + "=" + found->second + (positive ? ": not a positive number" : ": not a number"));
        }
    };

    for (const char* name : {"params", "out", "sensor", "code"}) {
        if (!given.count(name) || given[name].empty()) errors.push_back(std::string("+") + name + " is missing");
    }
    run.params = given["params"];
    run.out = given["out"];

    const std::string code = given["code"];
    if (!code.empty()) {
        const bool digits = code.size() <= 2 && code.find_first_not_of("0123456789") == std::string::npos;
        if (!digits || std::stoi(code) > 63) errors.push_back("+code=" + code + ": not a code from 0 to 63");
        else run.code = std::stoi(code);
    }

    number("frequency", run.frequency, true);
    if (run.frequency >= 0.5 / STEP) errors.push_back("+frequency lies above the step's Nyquist frequency");
    number("amp_p", run.amp_p, false);
    number("amp_n", run.amp_n, false);
    number("stop", run.stop, true);
    if (run.stop > LONGEST_RUN) errors.push_back("+stop is longer than the longest run, 1 ms");
    number("t_en", run.t_en, false);

    // A value that the chosen sensor does not use is refused, so it is never taken as applied.
    const std::string sensor = given["sensor"];
    std::vector<std::string> used = {"c0"};
    if (sensor == "full") {
        run.sensor = SENSOR_FULL;
        used = {"c0", "rm", "lm", "cm"};
    } else if (sensor == "open") {
        run.sensor = SENSOR_OPEN;
    } else if (sensor == "dc") {
        run.sensor = SENSOR_DC;
        used = {"c0", "rm"};
    } else if (!sensor.empty()) {
        errors.push_back("+sensor=" + sensor + ": not full, open or dc");
    }
    const std::map<std::string, double*> sensor_values = {
        {"c0", &run.c0}, {"rm", &run.rm}, {"lm", &run.lm}, {"cm", &run.cm}};
    for (const auto& [name, value] : sensor_values) {
        const bool wanted = std::find(used.begin(), used.end(), name) != used.end();
        if (wanted) number(name, *value, true);
        else if (given.count(name)) errors.push_back("+" + name + " has no use with +sensor=" + sensor);
    }
    return errors.empty();
}

void tick(Vsoarelle_model& model) {
    model.clk = 1;
    model.eval();
    model.clk = 0;
    model.eval();
}

bool write_row(std::FILE* table, double time, const Vsoarelle_model& model) {
    if (!std::isfinite(model.outp) || !std::isfinite(model.outn) || !std::isfinite(model.irm)) {
        std::fprintf(stderr, "soarelle_model: the model diverged at %.9e s\n", time);
        return false;
    }
    std::fprintf(table, "%.9e %.10e %.10e %.10e\n", time, model.outp, model.outn, model.irm);
    return true;
}

}  // namespace

double soarelle_parameter(const char* name, int rule) {
    const std::string key = name;
    parameters.asked.insert(key);
    const auto found = parameters.values.find(key);
    if (found == parameters.values.end()) {
        parameters.errors.push_back(key + " is missing from the parameter file");
        return NAN;
    }
    const double value = found->second;
    const bool fits = rule == POSITIVE      ? value > 0
                      : rule == NONNEGATIVE ? value >= 0
                      : rule == NONZERO     ? value != 0
                                            : true;
    if (!fits) {
        const char* wanted = rule == POSITIVE ? "positive" : rule == NONNEGATIVE ? "zero or more" : "nonzero";
        parameters.errors.push_back(key + " = " + std::to_string(value) + ": must be " + wanted);
    }
    return value;
}

int main(int argc, char** argv) {
    Run run;
    std::vector<std::string> errors;
    if (!parse_arguments(argc, argv, run, errors)) {
        for (const auto& error : errors) std::fprintf(stderr, "soarelle_model: %s\n", error.c_str());
        return EXIT_ARGUMENT;
    }
    read_parameters(run.params);

    auto context = std::make_unique<VerilatedContext>();
    auto model = std::make_unique<Vsoarelle_model>(context.get());
    model->code = run.code;
    model->sensor_kind = run.sensor;
    model->c0 = run.c0;
    model->rm = run.rm;
    model->lm = run.lm;
    model->cm = run.cm;
    model->exc_p = 0;
    model->exc_n = 0;
    model->en = run.t_en < 0;
    model->rst = 1;
    model->clk = 0;

    // The first evaluation runs the model's initial blocks, which ask for every parameter.
    model->eval();
    for (const auto& [name, value] : parameters.values) {
        if (!parameters.asked.count(name)) parameters.errors.push_back(run.params + ": unknown parameter " + name);
    }
    if (!parameters.errors.empty()) {
        for (const auto& error : parameters.errors) std::fprintf(stderr, "soarelle_model: %s\n", error.c_str());
        return EXIT_ARGUMENT;
    }

    std::FILE* table = std::fopen(run.out.c_str(), "w");
    if (!table) {
        std::fprintf(stderr, "soarelle_model: %s: cannot write the table\n", run.out.c_str());
        return EXIT_RUN;
    }
    std::fprintf(table, "time outp outn irm\n");

    tick(*model);
    model->rst = 0;
    bool finite = write_row(table, 0.0, *model);

    const long steps = std::lround(std::ceil(run.stop / STEP - 1e-6));
    const double omega = 2 * PI * run.frequency;
    for (long step = 1; finite && step <= steps; ++step) {
        const double time = step * STEP;
        const double tone = std::sin(omega * time);
        model->exc_p = run.amp_p * tone;
        model->exc_n = -run.amp_n * tone;
        model->en = run.t_en < 0 || time >= run.t_en - 1e-6 * STEP;
        tick(*model);
        finite = write_row(table, time, *model);
    }
    model->final();

    if (std::fclose(table) != 0) {
        std::fprintf(stderr, "soarelle_model: %s: write error\n", run.out.c_str());
        return EXIT_RUN;
    }
    return finite ? 0 : EXIT_RUN;
}
