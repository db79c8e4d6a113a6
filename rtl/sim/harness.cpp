// Verilator harness of viepipe_hdc, driven by a script of commands (see viepipe/logic.py)

#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <deque>
#include <fstream>
#include <iostream>
#include <memory>
#include <sstream>
#include <string>
#include <vector>

#include "Vviepipe_hdc.h"
#include "verilated.h"

#ifndef LATENCY
#error "LATENCY must be defined to the residue latency of the RTL"
#endif

namespace {

struct Harness {
    std::unique_ptr<VerilatedContext> context;
    std::unique_ptr<Vviepipe_hdc> top;
    std::ofstream result;
    long cycle = 0;
    int saved_alpha1 = 0;
    int saved_alpha3 = 0;
    bool saved = false;

    Harness(const char *result_path) : context(new VerilatedContext), top(new Vviepipe_hdc(context.get())), result(result_path) {
        top->clk = 0;
        top->rst_n = 0;
        top->cal_start = 0;
        top->alpha1 = 0;
        top->alpha3 = 0;
        top->d1 = 0;
        top->r = 0;
        top->eval();
    }

    void set_residue(long value) { top->r = static_cast<uint16_t>(value) & 0x3fff; }

    int alpha3_est() const { return static_cast<int16_t>(top->alpha3_est); }

    void step() {
        top->clk = 0;
        top->eval();
        context->timeInc(1);
        top->clk = 1;
        top->eval();
        context->timeInc(1);
        ++cycle;
    }
};

[[noreturn]] void fail(const std::string &message) {
    std::cerr << "harness: " << message << "\n";
    std::exit(1);
}

std::vector<long> read_numbers(const std::string &path) {
    std::ifstream file(path);
    if (!file) fail("cannot read " + path);
    std::vector<long> values;
    long value;
    while (file >> value) values.push_back(value);
    if (!file.eof()) fail(path + ": not a list of integers");
    return values;
}

uint8_t thermometer(long count) {
    if (count < 0 || count > 8) fail("flash count out of 0..8: " + std::to_string(count));
    return static_cast<uint8_t>((1u << count) - 1u);
}

// cal_start for one cycle, then residues fed back LATENCY cycles after their pattern
void calibrate(Harness &h, const std::string &residue_path, const std::string &pattern_path, long limit) {
    std::vector<long> residues = read_numbers(residue_path);
    std::ofstream patterns(pattern_path);
    if (!patterns) fail("cannot write " + pattern_path);

    std::deque<long> shown(LATENCY, -1);
    long samples = 0, missing = 0, stray_t = 0, valid_in_cal = 0, done_in_cal = 0;

    h.top->cal_start = 1;
    h.set_residue(0);
    h.step();
    h.top->cal_start = 0;

    long cycles = 1;
    while (!h.top->cal_done) {
        if (cycles >= limit) fail("calibration did not finish in " + std::to_string(limit) + " cycles");

        long sample = -1;
        if (h.top->cal) {
            sample = samples++;
            patterns << static_cast<int>(h.top->t) << "\n";
            if (h.top->dout_valid) ++valid_in_cal;
        } else if (h.top->t != 0) {
            ++stray_t;
        }
        shown.push_back(sample);
        long paired = shown.front();
        shown.pop_front();

        if (paired >= 0 && paired < static_cast<long>(residues.size())) {
            h.set_residue(residues[paired]);
        } else {
            if (paired >= 0) ++missing;
            h.set_residue(0);
        }
        h.step();
        ++cycles;
        if (h.top->cal_done && h.top->cal) ++done_in_cal;
    }

    h.saved_alpha1 = h.top->alpha1_est;
    h.saved_alpha3 = h.alpha3_est();
    h.saved = true;
    h.result << "calibration samples " << samples << " cycles " << cycles << " alpha1_est " << h.saved_alpha1
             << " alpha3_est " << h.saved_alpha3 << " missing " << missing << " stray_t " << stray_t
             << " valid_in_cal " << valid_in_cal << " done_in_cal " << done_in_cal << "\n";
}

void convert(Harness &h, const std::string &sample_path, const std::string &output_path) {
    std::vector<long> values = read_numbers(sample_path);
    if (values.size() % 2) fail(sample_path + ": expected pairs of flash count and residue");
    std::ofstream output(output_path);
    if (!output) fail("cannot write " + output_path);

    const size_t flush = 4;
    for (size_t i = 0; i < values.size() / 2 + flush; ++i) {
        if (i < values.size() / 2) {
            h.top->d1 = thermometer(values[2 * i]);
            h.set_residue(values[2 * i + 1]);
        } else {
            h.top->d1 = 0;
            h.set_residue(0);
        }
        h.step();
        output << static_cast<int>(h.top->dout) << " " << static_cast<int>(h.top->dout_valid) << " "
               << static_cast<int>(h.top->cal) << " " << static_cast<int>(h.top->t) << " "
               << static_cast<int>(h.top->cal_done) << "\n";
    }
    h.result << "convert samples " << values.size() / 2 << " flush " << flush << "\n";
}

}  // namespace

int main(int argc, char **argv) {
    if (argc != 3) fail("usage: harness SCRIPT RESULT");
    std::ifstream script(argv[1]);
    if (!script) fail(std::string("cannot read ") + argv[1]);
    Harness h(argv[2]);
    if (!h.result) fail(std::string("cannot write ") + argv[2]);

    std::string line;
    while (std::getline(script, line)) {
        std::istringstream words(line);
        std::string command;
        if (!(words >> command) || command[0] == '#') continue;

        if (command == "reset") {
            long cycles = 0;
            if (!(words >> cycles) || cycles < 1) fail("reset needs a cycle count");
            h.top->rst_n = 0;
            h.top->cal_start = 0;
            h.top->eval();
            for (long i = 0; i < cycles; ++i) h.step();
            // the release passes a two-flop synchroniser before the logic leaves reset
            h.top->rst_n = 1;
            h.step();
            h.step();
            h.result << "reset cal " << static_cast<int>(h.top->cal) << " cal_done " << static_cast<int>(h.top->cal_done)
                     << " alpha1_est " << h.top->alpha1_est << " alpha3_est " << h.alpha3_est() << " dout_valid "
                     << static_cast<int>(h.top->dout_valid) << "\n";
        } else if (command == "words") {
            std::string first;
            if (!(words >> first)) fail("words needs alpha1 and alpha3, or saved");
            if (first == "saved") {
                if (!h.saved) fail("no saved words: calibrate first");
                h.top->alpha1 = h.saved_alpha1;
                h.top->alpha3 = static_cast<uint16_t>(h.saved_alpha3);
            } else {
                long alpha3 = 0;
                if (!(words >> alpha3)) fail("words needs alpha1 and alpha3");
                long alpha1 = std::stol(first);
                if (alpha1 < 0 || alpha1 >= (1 << 18) || alpha3 < -(1 << 15) || alpha3 >= (1 << 15))
                    fail("trim words out of range");
                h.top->alpha1 = alpha1;
                h.top->alpha3 = static_cast<uint16_t>(alpha3);
            }
        } else if (command == "settle") {
            long limit = 0;
            if (!(words >> limit)) fail("settle needs a cycle limit");
            h.top->d1 = 0;
            h.set_residue(0);
            // a change of the words reaches dout_valid three edges later, so wait that long first
            long cycles = 0;
            while (cycles < 3 || !h.top->dout_valid) {
                if (cycles >= limit) fail("dout_valid did not rise in " + std::to_string(limit) + " cycles");
                h.step();
                ++cycles;
            }
            h.result << "settle cycles " << cycles << "\n";
        } else if (command == "idle") {
            long cycles = 0;
            if (!(words >> cycles)) fail("idle needs a cycle count");
            for (long i = 0; i < cycles; ++i) h.step();
        } else if (command == "calibrate") {
            std::string residues, patterns;
            long limit = 0;
            if (!(words >> residues >> patterns >> limit)) fail("calibrate needs residues, patterns and a cycle limit");
            calibrate(h, residues, patterns, limit);
        } else if (command == "convert") {
            std::string samples, output;
            if (!(words >> samples >> output)) fail("convert needs samples and an output file");
            convert(h, samples, output);
        } else {
            fail("unknown command: " + command);
        }
    }
    h.result.close();
    if (!h.result) fail(std::string("cannot write ") + argv[2]);
    return 0;
}
