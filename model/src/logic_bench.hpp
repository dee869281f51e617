// Self-checking bench of the control logic, closed around the loop model
#pragma once

#include "loop_logic.hpp"
#include "loop_model.hpp"
#include "loop_params.hpp"
#include "loop_tables.hpp"

#include <cstdint>
#include <functional>
#include <memory>
#include <optional>
#include <set>
#include <string>
#include <vector>

namespace tisane {

using LogicFactory = std::function<std::unique_ptr<Logic>()>;

// Status register, address 3
struct Status {
    bool lock = false;
    bool cal_fail = false;
    bool ref_lost = false;
    int band_found = 0;
    int state = 0;

    static Status of(int value);
    bool operator==(const Status& other) const;
    bool operator!=(const Status& other) const { return !(*this == other); }
};

enum SequencerState { state_hold = 0, state_search = 1, state_closed = 2, state_failed = 3 };

// The logic's outputs and status after a change
struct LogicRecord {
    double time;
    long cycle; // reference rises seen up to and including this time
    LogicOutputs outputs;
    Status status;
};

// Sits between the model and the logic. It drives the register bus from its own list of writes,
// reads the status register the rest of the time, can hold the lock sampler's outputs low, and
// records every change of the logic's outputs and status.
class Harness : public Logic {
public:
    explicit Harness(Logic& logic) : logic_(logic) {}

    LogicOutputs evaluate(const LogicInputs& inputs, double t) override;

    // Written on the rise of the given reference cycle, counted from 1 after reset release
    void write(long cycle, int addr, int data);

    // rst_n held low from the fall of the first cycle to the fall of the last, while the
    // reference runs on
    void reset(long first_cycle, long last_cycle);

    bool quiet_sampler = false;

    long cycle() const { return cycle_; }
    const std::vector<LogicRecord>& records() const { return records_; }
    const LogicRecord& last() const { return records_.back(); }
    const std::vector<double>& ref_rises() const { return ref_rises_; }
    const std::vector<double>& ref_falls() const { return ref_falls_; }
    const std::vector<double>& div_rises() const { return div_rises_; }

    // First record at or after the time for which the test holds
    const LogicRecord* first(const std::function<bool(const LogicRecord&)>& test, double from = 0.0) const;

    // The record in force at the time
    const LogicRecord& at(double t) const;

    // Sequencer states in the order they were entered within [from, to]
    std::vector<int> states(double from, double to) const;

    // Divider rises in (from, to]
    long div_rises_between(double from, double to) const;

private:
    struct Write {
        long cycle;
        int addr;
        int data;
    };

    struct Reset {
        long first;
        long last;
    };

    Logic& logic_;
    std::vector<Write> writes_;
    std::vector<Reset> resets_;
    bool reset_on_ = false;
    bool bus_on_ = false;
    Write bus_{0, 3, 0};
    bool ref_level_ = false;
    bool div_level_ = false;
    long cycle_ = 0;
    std::vector<LogicRecord> records_;
    std::vector<double> ref_rises_;
    std::vector<double> ref_falls_;
    std::vector<double> div_rises_;
};

// One loop from reset release at t = 0, the reference's first rise half a period later
struct RunSetup {
    double fout = 0.0; // N times the reference
    int ratio = 16;    // written on the first cycle unless it is the reset value
    double start_v = 0.0;
    double divider_share = 0.75;
    double jitter_rms = 0.0;
    std::uint64_t jitter_seed = 1;
    bool quiet_sampler = false;
};

class BenchRun {
public:
    BenchRun(const Parameters& p, const LogicFactory& factory, const RunSetup& setup);

    // Runs one reference period at a time up to the limit and stops after the first record from
    // the present time on that passes the test; returns that record's time
    std::optional<double> run_until(double limit, const std::function<bool(const LogicRecord&)>& test);
    void run_to(double t);

    double period() const { return stimulus_.period; }
    const Stimulus& stimulus() const { return stimulus_; }
    void change_reference(const Stimulus& stimulus);

    Harness& harness() { return harness_; }
    LoopModel& model() { return *model_; }

    // vctrl taken once a reference period since the last clear
    void clear_vctrl_range();
    double vctrl_low() const { return vctrl_low_; }
    double vctrl_high() const { return vctrl_high_; }

private:
    std::unique_ptr<Logic> logic_;
    Harness harness_;
    Stimulus stimulus_;
    std::unique_ptr<LoopModel> model_;
    std::size_t checked_ = 0;
    double vctrl_low_ = 0.0;
    double vctrl_high_ = 0.0;

    void step(double to);
};

// Bands the search can end on for a target fout, by its own rule from the tuning table at the
// search voltage: a bit is kept when its window counts below 64, and a trial band whose window
// can read either 63 or 64 leads both ways
std::set<int> search_bands(const Tuning& tuning, double search_v, double fout);

// Lowest and highest frequency of a band anywhere from 0 V to vdd, widened by the slow path's
// whole range when the file has one
struct Reach {
    double low;
    double high;
};

Reach band_reach(const Parameters& p, const Tuning& tuning, int band);

// Share of the control window from the nearer edge (0.5 at mid-window, negative outside)
double window_spare(const Parameters& p, double vctrl);

// Bands that reach fout inside the control window
std::vector<int> bands_holding(const Parameters& p, const Tuning& tuning, double fout);

struct CaseResult {
    std::string name;
    bool pass;
    std::string reason;
};

// Lines starting with '#' that a reader wants beside the cases
using Notes = std::vector<std::string>;

// Every case of one corner's parameter file, named from the given prefix
std::vector<CaseResult> corner_cases(const Parameters& p, const std::string& prefix, const LogicFactory& factory,
                                     Notes& notes);

// Synthetic tables kept with the bench
inline const std::vector<std::string> synthetic_files = {"logic_dead_oscillator.params", "logic_band7_target.params",
                                                         "logic_band0_target.params"};

std::vector<CaseResult> synthetic_cases(const std::string& folder, const LogicFactory& factory, Notes& notes);

// The same cases, failed for want of the folder
std::vector<CaseResult> synthetic_cases_missing();

// Register reads and writes on the logic alone, which no corner changes
std::vector<CaseResult> register_cases(const LogicFactory& factory);

}  // namespace tisane
