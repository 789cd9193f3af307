// Ring frequency noise from a sampled spectrum, as white FM and first-order processes
#pragma once

#include <vector>

namespace model {

struct FirstOrder {
    double corner_hz;
    double variance;
};

// S_y(f) = white_sy + sum of 4 s^2 w_c / (w_c^2 + (2 pi f)^2), w_c = 2 pi corner
struct RingSpectrum {
    double white_sy = 0;
    std::vector<FirstOrder> processes;
    // largest miss of the sum against the given spectrum, in dB
    double worst_db = 0;
};

// Fit a one-sided S_y given at rising frequencies with non-negative weights on white FM
// and on first-order processes two per decade from 1 kHz to 100 MHz. Throws
// ModelError if the sum misses any given point by more than 1 dB.
RingSpectrum fit_ring_spectrum(const std::vector<double>& f_hz, const std::vector<double>& sy);

double spectrum_sy(const RingSpectrum& spectrum, double f_hz);

}  // namespace model
