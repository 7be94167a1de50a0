// ----------------------------------------------------------------------------
// model.cpp    model bench: block parameters and loop figures
// ----------------------------------------------------------------------------

#include <algorithm>
#include <chrono>
#include <cmath>
#include <condition_variable>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <fstream>
#include <functional>
#include <future>
#include <memory>
#include <mutex>
#include <regex>
#include <set>
#include <sstream>
#include <string>
#include <tuple>
#include <vector>

#include "benches.h"
#include "blocks.h"
#include "detector.h"
#include "divider.h"
#include "filter.h"
#include "model/loop.h"
#include "model/parameters.h"
#include "model/response.h"
#include "oscillator.h"

#include "ctrl/verilated_controller.h"

namespace kitspan::bench {

namespace {

// ----------------------------------------------------------------------------
// Settings
// ----------------------------------------------------------------------------
constexpr double reference      = 250e6;
constexpr double tuning_offset  = 0.05;      // V either side of vdd/2
constexpr double vbp_step       = 0.01;      // V on the ring's load gates alone, either side
constexpr double bias_offset    = 0.06;      // V either side of vdd/2
constexpr int    first_ratio    = 10;
constexpr int    last_ratio     = 16;
constexpr int    lock_limit     = 2500;      // reference cycles of a cold start, 10 us

// Detector runs at the other capacitor extreme
constexpr double period         = 1 / reference;
constexpr int    charge_near    = 3;         // own points either side of zero error
constexpr double slip_step      = 20e-12;    // s a cycle in the fb late run
constexpr double slip_fine_end  = 360e-12;   // last pulse before the coarse steps
constexpr double window_margin  = 1.1;       // planned past the first extreme's window

// Area estimate. A fin takes one gate pitch (54 nm) by a sixth of the 270 nm
// cell row, as the kit's INVx2 and INVx4 layouts differ by 12 fins in two
// pitches. The capacitor density is an assumption, since the kit has no
// capacitor device.
constexpr double fin_um2        = 0.054 * 0.270 / 6;
constexpr double farad_per_um2  = 10e-15;

int setting(const char* name, int fallback) {
    const char* text = std::getenv(name);
    if (!text || !*text) return fallback;
    char* end = nullptr;
    long value = std::strtol(text, &end, 10);
    if (*end || value < 1 || value > 64) throw Failure(std::string(name) + " must be a count from 1 to 64");
    return int(value);
}

// the corner's own capacitor extreme and the other one, both ends at tt
std::vector<double> cap_scales(const Corner& corner) {
    if (const char* text = std::getenv("KITSPAN_MODEL_CAP_SCALES"); text && *text) {
        std::vector<double> scales;
        std::istringstream in(text);
        for (std::string item; std::getline(in, item, ',');) {
            try {
                scales.push_back(blocks::spice_number(item));
            } catch (const blocks::Error&) {
                throw Failure("KITSPAN_MODEL_CAP_SCALES is not a list of numbers: " + std::string(text));
            }
            if (!(scales.back() > 0.5 && scales.back() < 1.5)) throw Failure("cap_scale out of range in KITSPAN_MODEL_CAP_SCALES");
        }
        if (scales.empty()) throw Failure("KITSPAN_MODEL_CAP_SCALES is empty");
        return scales;
    }
    if (corner.cap_scale > 1.0 + 1e-9) return {corner.cap_scale, 0.8};
    return {0.8, 1.2};
}

std::string scale_text(double cap_scale) {
    char text[16];
    std::snprintf(text, sizeof text, "%.2g", cap_scale);
    return text;
}

// ----------------------------------------------------------------------------
// Runs side by side
// ----------------------------------------------------------------------------
// Every part takes a slot before it starts ngspice, so no more than the
// setting's count run at once. A free slot goes to the waiting part of the
// lowest rank, and among equals to the one launched first.
enum Rank { waited_on = 0, long_run = 1, tuning_point = 2, short_run = 3 };

class Slots {
public:
    explicit Slots(int count) : free_(count) {}

    template <typename Work>
    auto launch(Rank rank, Work work) {
        std::pair<int, long> ticket;
        {
            std::lock_guard<std::mutex> hold(lock_);
            ticket = {int(rank), next_++};
            waiting_.insert(ticket);
        }
        return std::async(std::launch::async, [this, work, ticket] {
            {
                std::unique_lock<std::mutex> hold(lock_);
                ready_.wait(hold, [this, ticket] { return free_ > 0 && *waiting_.begin() == ticket; });
                waiting_.erase(ticket);
                --free_;
            }
            ready_.notify_all();
            struct Release {
                Slots* slots;
                ~Release() {
                    {
                        std::lock_guard<std::mutex> hold(slots->lock_);
                        ++slots->free_;
                    }
                    slots->ready_.notify_all();
                }
            } release{this};
            return work();
        });
    }

private:
    std::mutex lock_;
    std::condition_variable ready_;
    std::set<std::pair<int, long>> waiting_;
    long next_ = 0;
    int free_;
};

// ----------------------------------------------------------------------------
// One session for each capacitor extreme
// ----------------------------------------------------------------------------
// The header's cap_scale line is rewritten for the other extreme, so every
// ideal capacitor and wire load of every deck scales with it.
std::unique_ptr<Session> session_at(const Session& own, double cap_scale) {
    const fs::path base = std::getenv("SIGNOFF_DIR");
    const fs::path folder = base / ("cap" + scale_text(cap_scale));
    fs::create_directories(folder);

    const std::string header = read_text(std::getenv("SIGNOFF_HEADER"));
    static const std::regex line(R"((^|\n)\.param\s+cap_scale\s*=\s*[^\n]*)", std::regex::icase);
    std::smatch found;
    if (!std::regex_search(header, found, line)) throw Failure("the corner's header has no .param cap_scale line");
    const std::string rest = found.suffix();
    if (std::regex_search(rest, line)) throw Failure("the corner's header sets cap_scale twice");
    const fs::path written = folder / "header.spice";
    {
        std::ofstream out(written);
        out << found.prefix() << found[1] << ".param cap_scale=" << scale_text(cap_scale) << rest;
        if (!out) throw Failure("cannot write " + written.string());
    }

    const std::string saved_header = std::getenv("SIGNOFF_HEADER");
    const std::string saved_dir = base.string();
    const std::string saved_scale = std::getenv("SIGNOFF_CAP_SCALE");
    setenv("SIGNOFF_HEADER", written.c_str(), 1);
    setenv("SIGNOFF_DIR", folder.c_str(), 1);
    setenv("SIGNOFF_CAP_SCALE", scale_text(cap_scale).c_str(), 1);
    auto session = std::make_unique<Session>();
    setenv("SIGNOFF_HEADER", saved_header.c_str(), 1);
    setenv("SIGNOFF_DIR", saved_dir.c_str(), 1);
    setenv("SIGNOFF_CAP_SCALE", saved_scale.c_str(), 1);
    if (std::fabs(session->corner().cap_scale - cap_scale) > 1e-9 || own.corner().name != session->corner().name)
        throw Failure("the session at cap_scale " + scale_text(cap_scale) + " did not take its settings");
    return session;
}

// ----------------------------------------------------------------------------
// Block measurements
// ----------------------------------------------------------------------------

// A curve sorted by x, failing on a repeated point or a length mismatch
model::Curve rising_curve(const std::vector<double>& x, const std::vector<double>& y, const std::string& what) {
    if (x.size() != y.size() || x.size() < 3) throw Failure(what + ": fewer than three points");
    std::vector<size_t> order(x.size());
    for (size_t k = 0; k < order.size(); ++k) order[k] = k;
    std::sort(order.begin(), order.end(), [&](size_t a, size_t b) { return x[a] < x[b]; });
    model::Curve curve;
    for (size_t k : order) {
        if (!std::isfinite(x[k]) || !std::isfinite(y[k])) throw Failure(what + ": a point is not a number");
        if (!curve.x.empty() && !(x[k] > curve.x.back())) throw Failure(what + ": two points at one phase error");
        curve.x.push_back(x[k]);
        curve.y.push_back(y[k]);
    }
    return curve;
}

// Reset pulse and narrow window from the detector deck with fb slipping
// later by 20 ps a cycle, as the detector bench runs it. The reset pulse is
// dn's width while fb lags by under 100 ps.
struct Timing {
    double reset_pulse = 0;
    double window = 0;
};

Timing measure_timing(Session& session) {
    Slipping late = slipping_run(session, "fb_late");
    if (!(late.window > 0)) throw Failure("detector: no narrow window");
    return {late.reset_pulse, late.window};
}

// The same fb late run at the other extreme, stopped one pulse after the
// first pulse that lies a tenth past the first extreme's window. Every cycle
// that it holds is the detector bench's own, so the reset pulse (lags under
// 100 ps) and the window come out as from the whole run. A window that the
// shorter run does not reach is taken from the whole run.
Timing measure_timing_planned(Session& session, double first_window) {
    const double last = slip_step * (std::ceil(window_margin * first_window / slip_step - 1e-9) + 1);
    if (!(first_window > 0) || last >= slip_fine_end) return measure_timing(session);
    const double vdd = session.corner().vdd;
    const int pulses = int(std::lround(last / slip_step)) + 1;
    const double stop = (pulses + 1) * period;
    Params params = {{"offset", 0.0}, {"slip", slip_step}, {"turn", std::round(slip_fine_end / slip_step) + 1},
                     {"slip2", 4 * slip_step}, {"fb_on", 1.0}, {"tstop", stop}};
    Run run = session.run("fb_late_planned", "bench/detector.sp", params, stop);
    const auto& time = run.data.columns.at(0);
    auto ref = meas::crossings(time, run.data.column("v(refin)"), vdd / 2, meas::Edge::rising);
    auto offsets = meas::phase_errors(ref, meas::crossings(time, run.data.column("v(fbin)"), vdd / 2, meas::Edge::rising));

    detector::Verdicts verdicts;
    try {
        verdicts = detector::judge(time, run.data.column("v(narrow)"), ref, offsets, vdd);
    } catch (const Failure& short_of) {
        std::fprintf(stderr, "model: fb_late_planned: %s up to %.0f ps; the whole run follows\n", short_of.what(), last * 1e12);
        return measure_timing(session);
    }
    if (!(verdicts.window > 0)) throw Failure("detector: no narrow window");

    return {reset_pulse(time, run.data.column("v(dn)"), ref, vdd), verdicts.window};
}

// Charge per cycle from 12 ps early to 12 ps late, on the detector bench's
// deck and slip, for the other extreme. Its curve beyond them is the first
// extreme's, shifted to meet these points (blocks::spliced_charge).
struct NearZero {
    std::vector<double> phase_error;
    std::vector<double> c1;
    std::vector<double> vbp;
};

NearZero measure_charge_near_zero(Session& session) {
    const NearZeroRun slip = slip_near_zero(session, "charge_near_zero", charge_near);
    const auto& data = slip.run.data;
    NearZero near;
    near.phase_error = slip.phase_error;
    near.c1 = detector::cycle_charges(data.columns.at(0), data.column("i_c1"), slip.edges, period);
    near.vbp = detector::cycle_charges(data.columns.at(0), data.column("i_vbp"), slip.edges, period);
    return near;
}

struct Pumps {
    model::Curve up1, dn1, up2, dn2;
};

Pumps measure_pumps(Session& session) {
    const double vdd = session.corner().vdd;
    Run run = session.run("pumps", "bench/pump.sp", {{"vctrl_from", 0.1}, {"vctrl_to", vdd - 0.05}}, 0);
    const auto& vctrl = run.data.columns.at(0);
    if (vctrl.size() < 10) throw Failure("pumps: the sweep has fewer than 10 points");
    for (size_t k = 1; k < vctrl.size(); ++k)
        if (!(vctrl[k] > vctrl[k - 1])) throw Failure("pumps: the sweep does not rise in vctrl");
    Pumps pumps;
    pumps.up1 = {vctrl, run.data.column("up1")};
    pumps.dn1 = {vctrl, run.data.column("dn1")};
    pumps.up2 = {vctrl, run.data.column("up2")};
    pumps.dn2 = {vctrl, run.data.column("dn2")};
    return pumps;
}

struct Bias {
    model::Curve resistance;    // Ohm against vctrl
    double vbp_pole = 1e30;
    double replica_bw = 1e30;
};

// vbp's 1/gm at each of the three levels, and each pole at its lowest over them
Bias measure_bias(Session& session, Slots& slots) {
    const double vdd = session.corner().vdd;
    const std::array<double, 3> levels = {vdd / 2 - bias_offset, vdd / 2, vdd / 2 + bias_offset};
    std::vector<std::future<Run>> runs;
    for (double level : levels) {
        char label[32];
        std::snprintf(label, sizeof label, "bias_%03.0fmV", 1000 * level);
        Params params = band_params(0);
        params["vctrl_set"] = level;
        runs.push_back(slots.launch(short_run, [&session, label = std::string(label), params] {
            return session.run(label, "bench/bias.sp", params, 0);
        }));
    }
    Bias bias;
    for (size_t k = 0; k < runs.size(); ++k) {
        Run run = runs[k].get();
        const auto& frequency = run.data.columns.at(0);
        const auto& impedance = run.data.column("impedance");
        try {
            bias.vbp_pole = std::min(bias.vbp_pole, blocks::corner_frequency(frequency, impedance));
            bias.replica_bw = std::min(bias.replica_bw, blocks::corner_frequency(frequency, run.data.column("replica")));
        } catch (const blocks::Error& error) {
            throw Failure(run.name + ": " + error.what());
        }
        if (!(impedance.front() > 10 && impedance.front() < 1e6)) throw Failure(run.name + ": vbp's 1/gm is not plausible");
        bias.resistance.x.push_back(levels[k]);
        bias.resistance.y.push_back(impedance.front());
    }
    return bias;
}

using Middles = std::array<double, model::bands>;

struct Tuning {
    std::array<model::Band, model::bands> band;
    Middles middle{};
    bool full_swing = true;
};

// Band 7 runs first, alone in its extreme, and the other bands follow from
// the outer bands inwards, so that their runs are planned from measured
// neighbours and not from a first guess. The points at vdd/2 are handed on
// as soon as all are in, because the divider's delay waits on the band that
// they pick. The first extreme adds the points 50 mV either side and the
// gain from vbp alone at vdd/2. The other extreme runs bands 0, 4 and 7 at
// vdd/2 and takes the rest from the first extreme's (blocks::other_middles).
constexpr std::array<int, model::bands> band_order = {7, 0, 6, 1, 5, 2, 4, 3};
constexpr std::array<int, 3> other_bands = {7, 0, 4};

Tuning measure_tuning(Session& session, Slots& slots, const std::shared_future<Middles>* first,
                      const std::function<void(const Middles&)>& middles_known) {
    const double vdd = session.corner().vdd;
    const std::array<double, 3> levels = {vdd / 2 - tuning_offset, vdd / 2, vdd / 2 + tuning_offset};
    std::vector<std::vector<std::future<TuningPoint>>> points(model::bands);
    std::vector<std::future<TuningPoint>> lowered(model::bands), raised(model::bands);
    auto launch = [&](int band, double level, Rank rank) {
        char label[32];
        std::snprintf(label, sizeof label, "tune_band%d_%03.0fmV", band, 1000 * level);
        return slots.launch(rank, [&session, band, level, vdd, label = std::string(label)] {
            // A transient that stalls at an outer point is taken once more at
            // half the offset, which still spans the curve that lock uses.
            try {
                return tune(session, band, level, label);
            } catch (const Failure& stall) {
                if (level == vdd / 2) throw;
                const double nearer = vdd / 2 + 0.5 * (level - vdd / 2);
                std::fprintf(stderr, "model: %s: %s; taken at %.3f V instead\n", label.c_str(), stall.what(), nearer);
                return tune(session, band, nearer, label + "_nearer");
            }
        });
    };
    auto at_middle = [&](int band) {
        TuningPoint point = points[band][0].get();
        if (!(point.frequency > 0)) throw Failure("band " + std::to_string(band) + " does not oscillate at vdd/2");
        points[band][0] = std::async(std::launch::deferred, [point] { return point; });
        return point;
    };

    Tuning tuning;
    std::vector<int> order(band_order.begin(), band_order.end());
    if (first) order.assign(other_bands.begin(), other_bands.end());
    points[order[0]].push_back(launch(order[0], levels[1], waited_on));
    at_middle(order[0]);
    for (size_t k = 1; k < order.size(); ++k) points[order[k]].push_back(launch(order[k], levels[1], waited_on));
    std::map<int, double> own;
    for (int band : order) {
        TuningPoint point = at_middle(band);
        own[band] = point.frequency;
        tuning.full_swing = tuning.full_swing && point.full_swing;
    }

    if (first) {
        const Middles& measured = first->get();
        try {
            std::vector<double> all = blocks::other_middles(std::vector<double>(measured.begin(), measured.end()), own);
            std::copy(all.begin(), all.end(), tuning.middle.begin());
        } catch (const blocks::Error& error) {
            throw Failure("tuning at cap_scale " + scale_text(session.corner().cap_scale) + ": " + error.what());
        }
        middles_known(tuning.middle);
        return tuning;
    }
    for (const auto& [band, frequency] : own) tuning.middle[band] = frequency;
    middles_known(tuning.middle);

    for (int band : band_order) {
        points[band].insert(points[band].begin(), launch(band, levels[0], tuning_point));
        points[band].push_back(launch(band, levels[2], tuning_point));
    }
    for (int band : band_order) {
        lowered[band] = slots.launch(tuning_point, [&session, band, vdd] {
            return tune(session, band, vdd / 2, "kvbp_band" + std::to_string(band) + "_below", -vbp_step);
        });
        raised[band] = slots.launch(tuning_point, [&session, band, vdd] {
            return tune(session, band, vdd / 2, "kvbp_band" + std::to_string(band) + "_above", vbp_step);
        });
    }

    for (int band = 0; band < model::bands; ++band) {
        model::Curve& curve = tuning.band[band].frequency;
        for (auto& future : points[band]) {
            TuningPoint point = future.get();
            if (!(point.frequency > 0)) {
                char text[96];
                std::snprintf(text, sizeof text, "band %d does not oscillate at vctrl %.3f V", band, point.vctrl);
                throw Failure(text);
            }
            tuning.full_swing = tuning.full_swing && point.full_swing;
            curve.x.push_back(point.vctrl);
            curve.y.push_back(point.frequency);
        }
        const TuningPoint below = lowered[band].get(), above = raised[band].get();
        try {
            tuning.band[band].kvbp = central_kvbp(below.frequency, above.frequency, vbp_step);
        } catch (const Failure& failure) {
            throw Failure("band " + std::to_string(band) + ": " + failure.what());
        }
    }
    return tuning;
}

// ----------------------------------------------------------------------------
// One capacitor extreme
// ----------------------------------------------------------------------------
// The first extreme is measured whole. The second measures what cap_scale
// moves beyond its tolerance and takes the rest from the first: the pumps'
// DC sweep, which holds no capacitor, the tuning curve and gain from vbp
// scaled by the ratio of each band's points at vdd/2, and the charge per
// cycle beyond 12 ps of zero error (datasheet, section 12.1).

struct Extreme {
    double cap_scale = 0;
    bool whole = true;
    model::Parameters parameters;
    Middles middle{};
    double leak_counted = 0;
    bool full_swing = true;
};

// What the other extremes wait for from the first while it runs
struct Handoff {
    std::promise<Middles> middles;
    std::promise<double> window;
    std::shared_future<Middles> middles_known = middles.get_future().share();
    std::shared_future<double> window_known = window.get_future().share();
};

template <typename Value>
void pass_on_failure(std::promise<Value>& promise) {
    try {
        promise.set_exception(std::current_exception());
    } catch (const std::future_error&) {
    }
}

Extreme measure_extreme(Session& session, Slots& slots, Handoff& handoff, bool whole) {
    const Corner& corner = session.corner();
    std::future<Pumps> pumps;
    if (whole) pumps = slots.launch(short_run, [&session] { return measure_pumps(session); });
    auto filter = slots.launch(short_run, [&session] { return measure_c1(session); });
    auto bias = std::async(std::launch::async, [&session, &slots] { return measure_bias(session, slots); });
    // the divider's delay in the band that N = 16 takes at vdd/2, started
    // once the tuning points at vdd/2 are in
    std::future<double> delay;
    bool delay_started = false;
    auto start_delay = [&session, &slots, &delay, &delay_started, &handoff, whole](const Middles& middles) {
        if (whole) handoff.middles.set_value(middles);
        delay = slots.launch(long_run, [&session, middles] {
            const int band = search_band([&](int b) { return middles[b]; }, last_ratio * reference);
            return divider_delay(session, band, middles[band]);
        });
        delay_started = true;
    };
    auto tuning = std::async(std::launch::async, [&session, &slots, &handoff, whole, start_delay] {
        try {
            return measure_tuning(session, slots, whole ? nullptr : &handoff.middles_known, start_delay);
        } catch (...) {
            if (whole) pass_on_failure(handoff.middles);
            throw;
        }
    });
    std::future<Charge> charge;
    std::future<NearZero> near_zero;
    if (whole)
        charge = slots.launch(long_run, [&session] { return measure_charge(session); });
    else
        near_zero = slots.launch(long_run, [&session] { return measure_charge_near_zero(session); });
    auto pull = slots.launch(short_run, [&session] { return startup_pull(session); });
    std::future<Timing> timing;
    if (whole)
        timing = slots.launch(long_run, [&session, &handoff] {
            try {
                Timing measured = measure_timing(session);
                handoff.window.set_value(measured.window);
                return measured;
            } catch (...) {
                pass_on_failure(handoff.window);
                throw;
            }
        });
    else
        timing = std::async(std::launch::async, [&session, &slots, &handoff] {
            const double first_window = handoff.window_known.get();
            return slots.launch(long_run, [&session, first_window] { return measure_timing_planned(session, first_window); }).get();
        });

    Extreme extreme;
    extreme.cap_scale = corner.cap_scale;
    extreme.whole = whole;
    model::Parameters& p = extreme.parameters;
    p.corner = corner.name;
    p.cap_scale = corner.cap_scale;
    p.vdd = corner.vdd;

    std::exception_ptr failure;
    auto keep = [&](auto&& part) {
        try {
            part();
        } catch (...) {
            if (!failure) failure = std::current_exception();
        }
    };
    if (whole)
        keep([&] {
            Pumps measured = pumps.get();
            p.pump1_up = measured.up1;
            p.pump1_dn = measured.dn1;
            p.pump2_up = measured.up2;
            p.pump2_dn = measured.dn2;
        });
    keep([&] {
        Filter measured = filter.get();
        double leak = 0;
        for (int band = 0; band < model::bands; ++band) {
            p.band[band].c1 = measured.c1[band];
            if (std::fabs(measured.leak[band]) > std::fabs(leak)) leak = measured.leak[band];
        }
        p.c1_leak = leak;
        extreme.leak_counted = measured.counted;
    });
    keep([&] {
        Bias measured = bias.get();
        p.vbp_resistance = measured.resistance;
        p.vbp_pole = measured.vbp_pole;
        p.replica_bw = measured.replica_bw;
    });
    keep([&] {
        Tuning measured = tuning.get();
        extreme.middle = measured.middle;
        for (int band = 0; band < model::bands; ++band) {
            p.band[band].frequency = measured.band[band].frequency;
            p.band[band].kvbp = measured.band[band].kvbp;
        }
        extreme.full_swing = measured.full_swing;
    });
    keep([&] {
        if (whole) {
            Charge measured = charge.get();
            p.charge_c1 = rising_curve(measured.phase_error, measured.c1, "charge into C1");
            p.charge_vbp = rising_curve(measured.phase_error, measured.vbp, "charge into vbp");
        } else {
            NearZero measured = near_zero.get();
            p.charge_c1 = rising_curve(measured.phase_error, measured.c1, "charge into C1 near zero error");
            p.charge_vbp = rising_curve(measured.phase_error, measured.vbp, "charge into vbp near zero error");
        }
    });
    keep([&] {
        Timing measured = timing.get();
        p.reset_pulse = measured.reset_pulse;
        p.narrow_window = measured.window;
    });
    keep([&] {
        StartupPull measured = pull.get();
        p.startup_level = measured.level;
        p.startup_time = measured.settle;
    });

    keep([&] {
        if (delay_started) p.divider_delay = delay.get();
    });
    if (failure) std::rethrow_exception(failure);
    return extreme;
}

// The second extreme's pumps and tuning from the first
void complete(Extreme& other, const Extreme& whole) {
    model::Parameters& p = other.parameters;
    const model::Parameters& from = whole.parameters;
    for (auto [curve, measured, name] : {std::tuple{&p.charge_c1, &from.charge_c1, "C1"},
                                         std::tuple{&p.charge_vbp, &from.charge_vbp, "vbp"}}) {
        try {
            blocks::Spliced spliced = blocks::spliced_charge(measured->x, measured->y, curve->x, curve->y);
            std::fprintf(stderr, "model: charge into %s at cap_scale %s beyond %.1f and %.1f ps is cap_scale %s's, "
                         "shifted by %.4f and %.4f fC\n", name, scale_text(other.cap_scale).c_str(),
                         curve->x.front() * 1e12, curve->x.back() * 1e12, scale_text(whole.cap_scale).c_str(),
                         spliced.shift_low * 1e15, spliced.shift_high * 1e15);
            curve->x = spliced.x;
            curve->y = spliced.y;
        } catch (const blocks::Error& error) {
            throw Failure(std::string("charge into ") + name + " at cap_scale " + scale_text(other.cap_scale) + ": " +
                          error.what());
        }
    }
    p.pump1_up = from.pump1_up;
    p.pump1_dn = from.pump1_dn;
    p.pump2_up = from.pump2_up;
    p.pump2_dn = from.pump2_dn;
    for (int band = 0; band < model::bands; ++band) {
        try {
            const double ratio = blocks::middle_ratio(whole.middle[band], other.middle[band]);
            p.band[band].frequency.x = from.band[band].frequency.x;
            p.band[band].frequency.y = blocks::scaled(from.band[band].frequency.y, ratio);
            p.band[band].kvbp = from.band[band].kvbp * ratio;
        } catch (const blocks::Error& error) {
            throw Failure("band " + std::to_string(band) + " at cap_scale " + scale_text(other.cap_scale) + ": " +
                          error.what());
        }
    }
}

// chord over the two samples either side of zero error
double slope_at_zero(const model::Curve& curve) {
    auto after = std::lower_bound(curve.x.begin(), curve.x.end(), 0.0);
    if (after == curve.x.begin() || after == curve.x.end()) throw Failure("charge: the sweep does not cross zero error");
    size_t k = after - curve.x.begin();
    return (curve.y[k] - curve.y[k - 1]) / (curve.x[k] - curve.x[k - 1]);
}

void print_extreme(const Extreme& extreme) {
    const model::Parameters& p = extreme.parameters;
    const std::string tag = "_cap" + scale_text(extreme.cap_scale);
    for (int band = 0; band < model::bands; ++band) {
        const std::string name = "band" + std::to_string(band);
        const model::Curve& curve = p.band[band].frequency;
        print_figure(name + "_c1_pf" + tag, p.band[band].c1 * 1e12);
        print_figure(name + "_mid_ghz" + tag, curve.y[1] / 1e9);
        print_figure(name + "_kvco_ghz_per_v" + tag, (curve.y.front() - curve.y.back()) / (curve.x.back() - curve.x.front()) / 1e9);
        print_figure(name + "_kvbp_ghz_per_v" + tag, p.band[band].kvbp / 1e9);
    }
    print_figure("c1_leak_na" + tag, p.c1_leak * 1e9);
    print_figure("c1_leak_counted_na" + tag, extreme.leak_counted * 1e9);
    print_figure("reset_pulse_ps" + tag, p.reset_pulse * 1e12);
    print_figure("window_ps" + tag, p.narrow_window * 1e12);
    print_figure("divider_delay_ps" + tag, p.divider_delay * 1e12);
    print_figure("startup_level_v" + tag, p.startup_level);
    print_figure("startup_settle_ns" + tag, p.startup_time * 1e9);
    print_figure("charge_gain_c1_fc_per_ps" + tag, slope_at_zero(p.charge_c1) * 1e3);
    print_figure("charge_gain_vbp_fc_per_ps" + tag, slope_at_zero(p.charge_vbp) * 1e3);
    print_figure("vbp_resistance_ohm" + tag, model::vbp_resistance(p, p.vdd / 2));
    print_figure("vbp_pole_mhz" + tag, p.vbp_pole / 1e6);
    print_figure("replica_bw_mhz" + tag, p.replica_bw / 1e6);
}

// ----------------------------------------------------------------------------
// Loop model at every ratio
// ----------------------------------------------------------------------------

struct ColdStart {
    bool locked = false;
    bool cal_fail = false;
    int band = -1;
    double time = 0;          // s from the edge that sets CTRL.enable to the edge where lock rises
};

ColdStart cold_start(const model::Parameters& parameters, int ratio) {
    ctrl::VerilatedController logic;
    logic.write(ctrl::address::ratio, ratio);
    logic.write(ctrl::address::ctrl, ctrl::ctrl_bit::enable);
    // C1 starts discharged, as at power-up, so the hold must also pull it in
    model::Loop loop(parameters, logic, 0.0);
    ColdStart start;
    double release = -1;
    for (int cycle = 0; cycle < lock_limit; ++cycle) {
        loop.run(1);
        const model::Cycle& edge = loop.cycles().back();
        if (release < 0 && logic.pending() == 0) release = edge.time;
        if (release >= 0 && edge.controls.lock) {
            start.locked = true;
            start.band = edge.controls.band;
            start.time = edge.time - release;
            return start;
        }
        if (logic.status_valid() && (logic.status() & ctrl::status_bit::cal_fail)) {
            start.cal_fail = true;
            start.band = edge.controls.band;
            return start;
        }
    }
    return start;
}

struct Outcome {
    int ratio = 0;
    double cap_scale = 0;
    int band = -1;
    ColdStart start;
    model::Response response;
};

// The linear figures are taken in the band that the logic settled on, or in
// the band that the search would pick from the curves at vdd/2 when it failed.
Outcome evaluate(const model::Parameters& parameters, int ratio) {
    Outcome outcome;
    outcome.ratio = ratio;
    outcome.cap_scale = parameters.cap_scale;
    const std::string where = "ratio " + std::to_string(ratio) + " at cap_scale " + scale_text(parameters.cap_scale);
    try {
        outcome.start = cold_start(parameters, ratio);
        outcome.band = outcome.start.locked ? outcome.start.band : search_band([&](int band) {
            return parameters.band[band].frequency.y.at(1);
        }, ratio * reference);
        outcome.response = model::closed_loop(parameters, outcome.band, ratio);
    } catch (const Failure& failure) {
        throw Failure(where + ": " + failure.what());
    } catch (const std::exception& failure) {
        throw Failure(where + ": the loop model failed: " + failure.what());
    }
    return outcome;
}

void print_outcomes(const std::vector<Outcome>& outcomes) {
    std::vector<blocks::Case> bandwidth, peaking, lock;
    bool failed = false;
    std::fprintf(stderr, "model:  N  cap_scale  band  fref/bw  peaking_dB  fn_MHz  damping  lock_us\n");
    for (const Outcome& each : outcomes) {
        const model::Response& r = each.response;
        std::fprintf(stderr, "model: %2d  %9s  %4d  %7.2f  %10.3f  %6.2f  %7.3f  %s\n", each.ratio,
                     scale_text(each.cap_scale).c_str(), each.band, r.ref_over_bw, r.peaking_db,
                     r.gains.natural_frequency / 1e6, r.gains.damping,
                     each.start.locked ? std::to_string(each.start.time * 1e6).c_str()
                                       : each.start.cal_fail ? "cal_fail" : "no lock");
        bandwidth.push_back({each.ratio, each.cap_scale, r.ref_over_bw});
        peaking.push_back({each.ratio, each.cap_scale, r.peaking_db});
        if (!each.start.locked) {
            failed = true;
            std::fprintf(stderr, "model: FAIL at ratio %d, cap_scale %s: %s\n", each.ratio,
                         scale_text(each.cap_scale).c_str(),
                         each.start.cal_fail ? "the sequencer set cal_fail" : "no lock within the cold-start run");
        }
        lock.push_back({each.ratio, each.cap_scale, each.start.locked ? each.start.time : lock_limit / reference});
    }

    blocks::Spread spread = blocks::window_spread(bandwidth);
    auto where = [](const std::string& name, const blocks::Case& at) {
        print_figure(name + "_ratio", at.ratio);
        print_figure(name + "_cap_scale", at.cap_scale);
    };
    print_figure("ref_over_bw", spread.worst.value);
    where("ref_over_bw", spread.worst);
    print_figure("ref_over_bw_least", spread.least.value);
    where("ref_over_bw_least", spread.least);
    print_figure("ref_over_bw_greatest", spread.greatest.value);
    where("ref_over_bw_greatest", spread.greatest);

    blocks::Case worst_peaking = blocks::greatest(peaking);
    print_figure("peaking_db", worst_peaking.value);
    where("peaking", worst_peaking);

    // a failed cold start prints the whole run's length, past the limit
    blocks::Case slowest = blocks::greatest(lock);
    print_figure("lock_time_us", slowest.value * 1e6);
    where("lock_time", slowest);
    print_figure("lock_failures", failed ? 1 : 0);
}

// ----------------------------------------------------------------------------
// Area estimate
// ----------------------------------------------------------------------------

blocks::Area estimate_area(const Session& session) {
    const std::string netlist = read_text(std::getenv("SIGNOFF_NETLIST"));
    const std::string top = read_text(session.root() / "design/kitspan_core.sp");
    try {
        return blocks::estimate_area(blocks::read_cells(netlist + "\n" + top), "kitspan_core", fin_um2, farad_per_um2);
    } catch (const blocks::Error& error) {
        throw Failure(std::string("area: ") + error.what());
    }
}

}  // namespace

// ----------------------------------------------------------------------------
// Bench
// ----------------------------------------------------------------------------
int run_model(Session& session) {
    const auto start = std::chrono::steady_clock::now();
    const Corner& corner = session.corner();
    Slots slots(setting("KITSPAN_MODEL_JOBS", 8));

    // sessions are made before any thread starts, since they read the environment
    std::vector<std::unique_ptr<Session>> sessions;
    for (double cap_scale : cap_scales(corner)) {
        sessions.push_back(session_at(session, cap_scale));
        std::fprintf(stderr, "model: runs at cap_scale %s set .param cap_scale=%s in the header of every deck\n",
                     scale_text(cap_scale).c_str(), scale_text(cap_scale).c_str());
    }

    Handoff handoff;
    std::vector<std::future<Extreme>> parts;
    for (size_t k = 0; k < sessions.size(); ++k) {
        Session* at = sessions[k].get();
        const bool whole = k == 0;
        parts.push_back(std::async(std::launch::async, [at, &slots, &handoff, whole] {
            return measure_extreme(*at, slots, handoff, whole);
        }));
    }
    std::vector<Extreme> extremes;
    std::exception_ptr failure;
    for (auto& part : parts) {
        try {
            extremes.push_back(part.get());
        } catch (...) {
            if (!failure) failure = std::current_exception();
        }
    }
    if (failure) std::rethrow_exception(failure);
    for (size_t k = 1; k < extremes.size(); ++k) {
        complete(extremes[k], extremes.front());
        std::fprintf(stderr, "model: at cap_scale %s the pumps' DC sweep and every band's curve and gain from vbp are "
                     "those of cap_scale %s, the curves scaled by the ratio of the points at vdd/2\n",
                     scale_text(extremes[k].cap_scale).c_str(), scale_text(extremes.front().cap_scale).c_str());
    }

    const fs::path folder = std::getenv("SIGNOFF_DIR");
    for (const Extreme& extreme : extremes) {
        print_extreme(extreme);
        if (!extreme.full_swing)
            std::fprintf(stderr, "model: at cap_scale %s a tuning point lies outside full swing\n",
                         scale_text(extreme.cap_scale).c_str());
        const fs::path file = folder / ("model_" + corner.name + "_cap" + scale_text(extreme.cap_scale) + ".params");
        model::write_parameters(extreme.parameters, file.string());
        std::fprintf(stderr, "model: parameters at cap_scale %s in %s\n", scale_text(extreme.cap_scale).c_str(),
                     file.c_str());
    }

    // area, an estimate from fins and drawn capacitors
    blocks::Area area = estimate_area(session);
    std::fprintf(stderr, "model: analog_area_um2 is an estimate: %.0f fin pitches at %.5f um2 and %.1f pF at an "
                 "assumed %.0f fF/um2\n", area.fin_pitches, fin_um2, area.capacitance * 1e12, farad_per_um2 * 1e15);
    print_figure("area_devices_um2", area.devices_um2);
    print_figure("area_capacitors_um2", area.capacitors_um2);
    print_figure("analog_area_um2", area.total_um2());

    // loop model at every ratio and extreme
    std::vector<std::future<Outcome>> cases;
    for (const Extreme& extreme : extremes)
        for (int ratio = first_ratio; ratio <= last_ratio; ++ratio)
            cases.push_back(std::async(std::launch::async, [&extreme, ratio] {
                return evaluate(extreme.parameters, ratio);
            }));
    std::vector<Outcome> outcomes;
    for (auto& each : cases) {
        try {
            outcomes.push_back(each.get());
        } catch (...) {
            if (!failure) failure = std::current_exception();
        }
    }
    if (failure) std::rethrow_exception(failure);
    print_outcomes(outcomes);

    print_figure("bench_wall_s", std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count());
    print_figure("bench_cpu_s", ngspice_cpu_seconds());
    return 0;
}

}  // namespace kitspan::bench
