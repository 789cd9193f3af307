// Ring frequency noise from a sampled spectrum
#include "ring_spectrum.h"

#include <algorithm>
#include <cmath>
#include <string>

#include "fit.h"

namespace model {

namespace {

constexpr double PI = 3.14159265358979323846;
constexpr double LOWEST_CORNER_HZ = 1e3;
constexpr int PER_DECADE = 2;
constexpr int DECADES = 5;
constexpr double LARGEST_MISS_DB = 1.0;

using Matrix = std::vector<std::vector<double>>;

// shape of a first-order process, 1 at DC
double lorentz(double corner_hz, double f_hz) {
    const double ratio = f_hz / corner_hz;
    return 1 / (1 + ratio * ratio);
}

// Least squares on the chosen columns by Householder QR
std::vector<double> least_squares(const Matrix& a, const std::vector<double>& b, const std::vector<int>& columns) {
    const std::size_t m = b.size();
    const std::size_t n = columns.size();
    Matrix r(m, std::vector<double>(n));
    for (std::size_t i = 0; i < m; ++i)
        for (std::size_t j = 0; j < n; ++j) r[i][j] = a[i][static_cast<std::size_t>(columns[j])];
    std::vector<double> y = b;
    for (std::size_t j = 0; j < n; ++j) {
        double norm = 0;
        for (std::size_t i = j; i < m; ++i) norm += r[i][j] * r[i][j];
        norm = std::sqrt(norm);
        if (norm == 0) throw ModelError("the ring spectrum fit has a column of zeros");
        const double alpha = r[j][j] > 0 ? -norm : norm;
        std::vector<double> v(m, 0.0);
        v[j] = r[j][j] - alpha;
        for (std::size_t i = j + 1; i < m; ++i) v[i] = r[i][j];
        double vv = 0;
        for (std::size_t i = j; i < m; ++i) vv += v[i] * v[i];
        if (vv == 0) continue;
        for (std::size_t k = j; k < n; ++k) {
            double dot = 0;
            for (std::size_t i = j; i < m; ++i) dot += v[i] * r[i][k];
            for (std::size_t i = j; i < m; ++i) r[i][k] -= 2 * dot / vv * v[i];
        }
        double dot = 0;
        for (std::size_t i = j; i < m; ++i) dot += v[i] * y[i];
        for (std::size_t i = j; i < m; ++i) y[i] -= 2 * dot / vv * v[i];
    }
    std::vector<double> x(n, 0.0);
    for (std::size_t j = n; j-- > 0;) {
        double sum = y[j];
        for (std::size_t k = j + 1; k < n; ++k) sum -= r[j][k] * x[k];
        if (std::fabs(r[j][j]) < 1e-12) throw ModelError("the ring spectrum fit is singular");
        x[j] = sum / r[j][j];
    }
    return x;
}

// Non-negative least squares (Lawson and Hanson)
std::vector<double> nonnegative_least_squares(const Matrix& a, const std::vector<double>& b) {
    const std::size_t m = b.size();
    const std::size_t n = a.front().size();
    std::vector<double> x(n, 0.0);
    std::vector<bool> passive(n, false);

    auto gradient = [&] {
        std::vector<double> residual = b;
        for (std::size_t i = 0; i < m; ++i)
            for (std::size_t j = 0; j < n; ++j) residual[i] -= a[i][j] * x[j];
        std::vector<double> w(n, 0.0);
        for (std::size_t j = 0; j < n; ++j)
            for (std::size_t i = 0; i < m; ++i) w[j] += a[i][j] * residual[i];
        return w;
    };

    for (std::size_t outer = 0; outer < 3 * n; ++outer) {
        const std::vector<double> w = gradient();
        int best = -1;
        for (std::size_t j = 0; j < n; ++j)
            if (!passive[j] && w[j] > 1e-10 && (best < 0 || w[j] > w[static_cast<std::size_t>(best)]))
                best = static_cast<int>(j);
        if (best < 0) return x;
        passive[static_cast<std::size_t>(best)] = true;

        for (std::size_t inner = 0; inner < 3 * n; ++inner) {
            std::vector<int> columns;
            for (std::size_t j = 0; j < n; ++j)
                if (passive[j]) columns.push_back(static_cast<int>(j));
            const std::vector<double> z = least_squares(a, b, columns);
            bool positive = true;
            for (double value : z) positive = positive && value > 0;
            if (positive) {
                for (std::size_t k = 0; k < columns.size(); ++k) x[static_cast<std::size_t>(columns[k])] = z[k];
                break;
            }
            // step back to the boundary and release the columns that reach it
            double step = 1;
            for (std::size_t k = 0; k < columns.size(); ++k) {
                const double now = x[static_cast<std::size_t>(columns[k])];
                if (z[k] <= 0) step = std::min(step, now / (now - z[k]));
            }
            for (std::size_t k = 0; k < columns.size(); ++k) {
                const auto j = static_cast<std::size_t>(columns[k]);
                x[j] += step * (z[k] - x[j]);
                if (x[j] <= 1e-14) {
                    x[j] = 0;
                    passive[j] = false;
                }
            }
        }
    }
    throw ModelError("the ring spectrum fit did not converge");
}

}  // namespace

double spectrum_sy(const RingSpectrum& spectrum, double f_hz) {
    double sy = spectrum.white_sy;
    for (const FirstOrder& process : spectrum.processes) {
        const double omega = 2 * PI * process.corner_hz;
        sy += 4 * process.variance / omega * lorentz(process.corner_hz, f_hz);
    }
    return sy;
}

RingSpectrum fit_ring_spectrum(const std::vector<double>& f_hz, const std::vector<double>& sy) {
    constexpr std::size_t COLUMNS = PER_DECADE * DECADES + 2;
    if (f_hz.size() <= COLUMNS || sy.size() != f_hz.size())
        throw ModelError("the ring spectrum needs " + std::to_string(COLUMNS + 1) +
                         " or more frequencies, each with its S_y");
    for (std::size_t i = 0; i < f_hz.size(); ++i) {
        if (!(std::isfinite(f_hz[i]) && f_hz[i] > (i ? f_hz[i - 1] : 0.0)))
            throw ModelError("the ring spectrum's frequencies must rise from above 0");
        if (!(std::isfinite(sy[i]) && sy[i] > 0)) throw ModelError("the ring spectrum must be positive");
    }

    // Columns are the white part and each process's shape, every row divided by the
    // given level, so the fit weighs each frequency's relative error alike.
    std::vector<double> corners;
    for (int k = 0; k <= PER_DECADE * DECADES; ++k)
        corners.push_back(LOWEST_CORNER_HZ * std::pow(10.0, static_cast<double>(k) / PER_DECADE));
    Matrix a(f_hz.size(), std::vector<double>(corners.size() + 1));
    std::vector<double> b(f_hz.size(), 1.0);
    std::vector<double> scale(corners.size() + 1, 0.0);
    for (std::size_t i = 0; i < f_hz.size(); ++i) {
        a[i][0] = 1 / sy[i];
        for (std::size_t k = 0; k < corners.size(); ++k) a[i][k + 1] = lorentz(corners[k], f_hz[i]) / sy[i];
    }
    for (std::size_t j = 0; j < scale.size(); ++j) {
        for (std::size_t i = 0; i < f_hz.size(); ++i) scale[j] = std::max(scale[j], a[i][j]);
        for (std::size_t i = 0; i < f_hz.size(); ++i) a[i][j] /= scale[j];
    }
    const std::vector<double> weights = nonnegative_least_squares(a, b);

    RingSpectrum spectrum;
    spectrum.white_sy = weights[0] / scale[0];
    for (std::size_t k = 0; k < corners.size(); ++k) {
        const double level = weights[k + 1] / scale[k + 1];
        if (level > 0) spectrum.processes.push_back({corners[k], level * 2 * PI * corners[k] / 4});
    }
    for (std::size_t i = 0; i < f_hz.size(); ++i)
        spectrum.worst_db = std::max(spectrum.worst_db, std::fabs(10 * std::log10(spectrum_sy(spectrum, f_hz[i]) / sy[i])));
    if (spectrum.worst_db > LARGEST_MISS_DB)
        throw ModelError("first-order processes miss the ring spectrum by " + std::to_string(spectrum.worst_db) +
                         " dB, more than 1 dB");
    return spectrum;
}

}  // namespace model
