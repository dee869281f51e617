// Linear phase-domain equations of the charge-pump loop
#pragma once

#include <complex>

namespace tisane {

// R in series with C1, C2 in shunt
struct LoopFilter {
    double r;
    double c1;
    double c2;
};

struct LoopGain {
    double icp;          // A, mean of up and dn
    double kvco;         // Hz/V
    double ratio;        // N
    double period = 0.0; // reference period T, s; zero drops the PFD's sampling lag
    double delay = 0.0;  // divider delay tau, s
    double wz = 0.0;     // slow path zero, rad/s; zero without the slow path
    double tune_pole = 0.0; // tune path pole, Hz; zero for none
};

struct LoopFigures {
    double crossover;    // Hz
    double phase_margin; // degrees
    double bandwidth;    // Hz, closed-loop -3 dB
};

// Z(s), V/A
std::complex<double> filter_impedance(const LoopFilter& filter, double f);

// L(s) = icp Z(s) (kvco / N) / s exp(-s T/2) exp(-s tau) (1 + wz / s) / (1 + s / wp)
std::complex<double> open_loop(const LoopFilter& filter, const LoopGain& gain, double f);

// arg L(j 2 pi f), radians, summed term by term so it needs no unwrapping
double open_loop_phase(const LoopFilter& filter, const LoopGain& gain, double f);

// First frequency where |L| falls through 1
double crossover(const LoopFilter& filter, const LoopGain& gain);

// First frequency where |N L / (1 + L)| falls below N / sqrt(2)
double closed_loop_bandwidth(const LoopFilter& filter, const LoopGain& gain);

LoopFigures analyse(const LoopFilter& filter, const LoopGain& gain);

// vctrl per volt of resistor noise in series with R: C1 / (c1 + c2 + s r c1 c2)
std::complex<double> resistor_to_vctrl(const LoopFilter& filter, double f);

}  // namespace tisane
