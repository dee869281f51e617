// Time-domain runs of the loop model: a step response in lock, and lock from reset
#pragma once

#include "loop_figures.hpp"
#include "loop_model.hpp"

#include <functional>
#include <memory>
#include <optional>
#include <vector>

namespace tisane {

struct ResponseSettings {
    int band = 0;
    int ratio = 16;
    double vctrl = 0.0;
    bool in_lock = false; // start where the band's curve gives N times the reference instead
    long cycles = 0;
    long phase_step_cycle = 0;
    double phase_step = 0.0; // s
    long frequency_step_cycle = 0;
    double frequency_step_ppm = 0.0;
    std::optional<double> vslow;
    std::optional<double> vc1;   // C1's voltage, vctrl's when left out
    double phase_offset = 0.0;   // s, the divider's first rise after the first reference rise
    long first_cycle = 1;        // number given to the first reference cycle
    int icp_code = 8;
};

struct CycleError {
    long cycle;
    double error; // s, div rise minus ref rise at the PFD
};

// Icp R Kvco / N at one point, with Icp the mean of up and dn at the code in use
struct StartGain {
    double icp;  // A
    double kvco; // Hz/V, the slow path's factor included
    double gain_hz;
};

struct Response {
    std::vector<CycleError> errors;
    LoopState last;
    double free_running_ppm; // ring at the start point over N times the reference
    bool slow_path;
    LoopState start;
    StartGain gain;
};

// Static codes, started at the given state half a period before the first reference rise, with the
// divider's rise phase_offset after that rise
Response run_response(const Parameters& p, const ResponseSettings& settings);

struct LockRun {
    int ratio;
    double start_v;
    std::optional<double> lock_time; // s after reset release
    int pump_seed = 0;               // 0 for the nominal pump, else the seed of table pump_seeds
};

inline constexpr double lock_time_limit_s = 10e-6;

// Reset released at t = 0 with vctrl, vc1 and vslow at start_v; ratio written on the first cycle
// unless it is 16 (the reset value); the pump's currents scaled by a seed's when one is given
LockRun run_lock(const Parameters& p, Logic& logic, int ratio, double start_v,
                 const std::optional<PumpSeed>& seed = std::nullopt, double limit = lock_time_limit_s);

// Pump code of the logic in every band at every ratio, read from its icp port with the band
// overridden through register 1
PumpCodes pump_codes(const std::function<std::unique_ptr<Logic>()>& make_logic);

// The runs of the lock-time figure, each with a fresh logic: both starts at every ratio at the
// nominal pump, then again with the weakest pump seed when the file has table pump_seeds
std::vector<LockRun> lock_runs(const Parameters& p, const std::function<std::unique_ptr<Logic>()>& make_logic);

}  // namespace tisane
