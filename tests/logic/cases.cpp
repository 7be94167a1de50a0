// ----------------------------------------------------------------------------
// cases.cpp    cases of the logic bench
// ----------------------------------------------------------------------------
#include "cases.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <string>
#include <vector>

#include "harness.h"

namespace kitspan::logic {

namespace {

namespace address = ctrl::address;
namespace ctrl_bit = ctrl::ctrl_bit;
namespace status_bit = ctrl::status_bit;

// the sequencer leaves IDLE one edge after enable is written
constexpr long release_delay = 1 + hold_cycles + search_cycles;
constexpr long forced_release_delay = 1 + hold_cycles;
constexpr long restart_delay = hold_cycles + search_cycles;
constexpr int default_lock_count = 64;

std::string set_text(const std::set<int>& bands) {
    std::string text;
    for (int band : bands) text += (text.empty() ? "" : " ") + (band < 0 ? std::string("fail") : std::to_string(band));
    return "{" + text + "}";
}

bool has(const std::set<int>& bands, int band) {
    return bands.count(band) != 0;
}

// STATUS as read at the edge after this one, which shows the state this edge left
int status_after(const Harness& harness, long edge) {
    if (edge + 1 >= harness.edges()) return -1;
    return harness.trace()[edge + 1].status;
}

bool all_between(const Harness& harness, long from, long to, const std::function<bool(const Edge&)>& test) {
    for (long edge = std::max(0L, from); edge < std::min(to, harness.edges()); ++edge)
        if (!test(harness.trace()[edge])) return false;
    return true;
}

// Release, search result and lock of one sequence that starts at edge start
// (the edge of the enable write, or of a restart) and should end released.
struct Sequence {
    long release = -1;
    long lock = -1;
};

Sequence check_sequence(Checks& checks, const Harness& harness, long start, long delay,
                        const std::set<int>& outcomes, int lock_count, const std::string& label) {
    Sequence sequence;
    sequence.release = harness.find(start, [](const Edge& edge) { return edge.enable; });
    checks.equal(sequence.release - start, delay, label + ": release after start");
    if (sequence.release < 0) return sequence;

    checks.expect(all_between(harness, start, sequence.release, [](const Edge& edge) { return edge.hold && !edge.enable && !edge.lock; }),
                  label + ": hold high, pumps off and lock low until release");
    const Edge& released = harness.trace()[sequence.release];
    checks.expect(!released.hold, label + ": hold low at release");
    checks.expect(has(outcomes, released.band),
                  label + ": band " + std::to_string(released.band) + " is one the search may pick " + set_text(outcomes));

    sequence.lock = harness.find(sequence.release, [](const Edge& edge) { return edge.lock; });
    const long expected = expected_lock(harness.trace(), sequence.release, lock_count);
    checks.expect(expected >= 0, label + ": the plant gives lock_count narrow cycles within the time-out");
    checks.equal(sequence.lock, expected, label + ": lock edge");
    return sequence;
}

// ----------------------------------------------------------------------------
// Cold start
// ----------------------------------------------------------------------------

void cold_start(Checks& checks, const model::Parameters& parameters, int ratio) {
    const std::set<int> outcomes = search_outcomes(parameters, ratio);
    checks.expect(!has(outcomes, -1), "some band serves N = " + std::to_string(ratio) + " " + set_text(outcomes));

    Harness harness(parameters);
    long enable_edge = 0;
    if (ratio != 16) {
        harness.write(address::ratio, ratio);
        enable_edge = 1;
    }
    harness.write(address::ctrl, ctrl_bit::enable);
    harness.run(release_delay + acquire_cycles + 200);

    checks.expect(all_between(harness, enable_edge, harness.edges(), [ratio](const Edge& edge) { return edge.ratio == ratio; }),
                  "ratio output holds N");
    checks.equal(harness.trace()[enable_edge + forced_release_delay].band, 4, "first trial is band 4");

    const Sequence sequence = check_sequence(checks, harness, enable_edge, release_delay, outcomes, default_lock_count, "start");
    if (sequence.lock < 0) return;
    checks.expect(all_between(harness, sequence.lock, harness.edges(), [](const Edge& edge) { return edge.lock && edge.enable; }),
                  "lock held to the end of the run");

    const int status = harness.trace().back().status;
    checks.expect(status >= 0, "STATUS selected at the last edge");
    checks.expect((status & (status_bit::lock | status_bit::search_done | status_bit::cal_fail | status_bit::lost | status_bit::write_error)) ==
                      (status_bit::lock | status_bit::search_done),
                  "STATUS shows lock and search_done only");
    checks.equal(status_bit::band(status), harness.trace().back().band, "STATUS.band is the band output");
    std::fprintf(stderr, "  N = %d: band %d, lock %ld cycles after the enable write\n", ratio,
                 harness.trace().back().band, sequence.lock - enable_edge);
}

// ----------------------------------------------------------------------------
// Calibration that can't succeed
// ----------------------------------------------------------------------------

// Every band slowed so that the top band counts 52 at N = 16, under the
// 58 that the search accepts
void no_band_serves(Checks& checks, const model::Parameters& nominal) {
    const model::Parameters parameters = scale_bands(nominal, 52 / search_count(nominal, 7, 16));
    const std::set<int> outcomes = search_outcomes(parameters, 16);
    checks.expect(outcomes == std::set<int>{-1}, "altered plant leaves no band " + set_text(outcomes));

    Harness harness(parameters);
    harness.write(address::ctrl, ctrl_bit::enable);
    const long end_search = release_delay;
    const long disable_edge = end_search + 600;
    harness.set_host([&](Harness& host, long edge) {
        if (edge == disable_edge) host.write(address::ctrl, 0);
        if (edge == disable_edge + 20) host.write(address::ctrl, ctrl_bit::enable);
    });
    harness.run(disable_edge + 20 + release_delay + 100);
    const auto& trace = harness.trace();

    checks.expect(all_between(harness, 0, harness.edges(), [](const Edge& edge) { return edge.hold && !edge.enable && !edge.lock; }),
                  "hold high, pumps off and lock low throughout");
    checks.equal(trace[end_search].band, 7, "search ends on the top band");
    checks.expect(!(status_after(harness, end_search - 1) & status_bit::cal_fail), "cal_fail low before the search ends");
    checks.expect(all_between(harness, end_search + 1, disable_edge, [](const Edge& edge) {
                      return edge.status >= 0 && (edge.status & status_bit::cal_fail) && !(edge.status & status_bit::search_done);
                  }),
                  "cal_fail set from the end of the search while enable stays set");

    const long restart = disable_edge + 20;
    checks.expect(!(status_after(harness, restart + 2) & status_bit::cal_fail), "cal_fail cleared when a new sequence starts");
    checks.expect(status_after(harness, restart + release_delay) & status_bit::cal_fail, "second attempt fails the same way");
}

// Every band sped up so that band 0 counts 73 at N = 10, as in the review's
// fast-corner case: the search ends on band 0 and must refuse it.
void band_zero_too_fast(Checks& checks, const model::Parameters& nominal) {
    const model::Parameters parameters = scale_bands(nominal, 73 / search_count(nominal, 0, 10));
    const std::set<int> outcomes = search_outcomes(parameters, 10);
    checks.expect(outcomes == std::set<int>{-1}, "altered plant leaves no band " + set_text(outcomes));

    Harness harness(parameters);
    harness.write(address::ratio, 10);
    harness.write(address::ctrl, ctrl_bit::enable);
    harness.run(1 + release_delay + 100);

    const long end_search = 1 + release_delay;
    checks.expect(all_between(harness, 0, harness.edges(), [](const Edge& edge) { return edge.hold && !edge.enable && !edge.lock; }),
                  "hold high, pumps off and lock low throughout");
    checks.equal(harness.trace()[end_search].band, 0, "search ends on band 0");
    checks.expect(!(status_after(harness, end_search - 1) & status_bit::cal_fail), "cal_fail low before the search ends");
    checks.expect(status_after(harness, end_search) & status_bit::cal_fail, "cal_fail set when the search ends");
}

// fb never reaches the logic, so the first count is empty and the search
// must fail there rather than after all four counts.
void no_feedback(Checks& checks, const model::Parameters& parameters) {
    Harness harness(parameters);
    harness.drop_feedback(true);
    harness.write(address::ctrl, ctrl_bit::enable);
    harness.run(release_delay + 100);

    const long first_count = 1 + hold_cycles + settle_cycles + count_cycles;
    checks.expect(all_between(harness, 0, harness.edges(), [](const Edge& edge) { return edge.hold && !edge.enable && !edge.lock; }),
                  "hold high, pumps off and lock low throughout");
    checks.expect(!(status_after(harness, first_count - 1) & status_bit::cal_fail), "cal_fail low before the first count ends");
    checks.expect(status_after(harness, first_count) & status_bit::cal_fail, "cal_fail set when the first count ends");
    checks.expect(all_between(harness, first_count, harness.edges(), [](const Edge& edge) { return edge.band == 4; }),
                  "band left at the first trial");
}

// Pumps off and every band slowed so that the chosen band counts 61: the
// search passes, and the loop stays 5% slow and never locks.
void never_locks(Checks& checks, const model::Parameters& nominal) {
    const std::set<int> nominal_outcomes = search_outcomes(nominal, 16);
    const int band = *nominal_outcomes.rbegin();
    checks.expect(band >= 0, "some band serves N = 16 in the nominal plant");
    if (band < 0) return;
    const model::Parameters parameters = pumps_off(scale_bands(nominal, 61 / search_count(nominal, band, 16)));
    const std::set<int> outcomes = search_outcomes(parameters, 16);
    checks.expect(!has(outcomes, -1), "altered plant still passes the search " + set_text(outcomes));

    Harness harness(parameters);
    harness.write(address::ctrl, ctrl_bit::enable);
    harness.run(release_delay + acquire_cycles + 200);
    const auto& trace = harness.trace();

    const long release = harness.find(0, [](const Edge& edge) { return edge.enable; });
    checks.equal(release, release_delay, "release edge");
    if (release < 0) return;
    checks.equal(expected_lock(trace, release, default_lock_count), -1, "altered plant gives no run of narrow cycles");

    const long timeout = harness.find(release, [](const Edge& edge) { return edge.hold; });
    checks.equal(timeout - release, acquire_cycles, "hold raised again after the acquisition time-out");
    checks.expect(all_between(harness, release, timeout, [](const Edge& edge) { return edge.enable && !edge.hold; }),
                  "pumps on until the time-out");
    checks.expect(all_between(harness, 0, harness.edges(), [](const Edge& edge) { return !edge.lock; }), "lock never rises");
    if (timeout < 0) return;
    checks.expect(all_between(harness, timeout, harness.edges(), [](const Edge& edge) { return edge.hold && !edge.enable; }),
                  "hold high and pumps off after the time-out");
    const int status = status_after(harness, timeout);
    checks.expect(status >= 0 && (status & status_bit::cal_fail), "cal_fail set at the time-out");
    checks.expect(!(status_after(harness, timeout - 1) & status_bit::cal_fail), "cal_fail low before the time-out");
}

// ----------------------------------------------------------------------------
// Ratio change while locked
// ----------------------------------------------------------------------------

void ratio_write_while_locked(Checks& checks, const model::Parameters& parameters) {
    const std::set<int> first = search_outcomes(parameters, 13), second = search_outcomes(parameters, 16);
    checks.expect(!has(first, -1) && !has(second, -1), "some band serves N = 13 and N = 16");

    Harness harness(parameters);
    harness.write(address::ratio, 13);
    harness.write(address::ctrl, ctrl_bit::enable);
    long same_write = -1, new_write = -1;
    harness.set_host([&](Harness& host, long edge) {
        if (edge == 0 || !host.trace().back().lock) return;
        if (same_write < 0) {
            same_write = host.next_access_edge();
            host.write(address::ratio, 13);
        } else if (new_write < 0 && edge > same_write + 40) {
            new_write = host.next_access_edge();
            host.write(address::ratio, 16);
        }
    });
    harness.run(release_delay + acquire_cycles + 60 + restart_delay + acquire_cycles + 100);
    const auto& trace = harness.trace();

    checks.expect(new_write > 0, "lock came and both writes were made");
    if (new_write < 0) return;
    checks.expect(all_between(harness, same_write, same_write + 40, [](const Edge& edge) { return edge.lock && edge.enable; }),
                  "a write of the same N leaves the loop locked");

    const Edge& written = trace[new_write];
    checks.expect(!written.lock && written.hold && !written.enable, "lock low, hold high and pumps off at the write");
    checks.equal(written.ratio, 16, "ratio output takes the new N at the write");
    check_sequence(checks, harness, new_write, restart_delay, second, default_lock_count, "after the write");
}

// ----------------------------------------------------------------------------
// Loss of lock
// ----------------------------------------------------------------------------

// The detector's narrow output is held low for 8 edges to break lock. A host
// reads STATUS every 32 cycles and clears lost when it sees it. A second
// break is timed so that the loss falls on the edge of a clear.
void loss_seen_by_slow_host(Checks& checks, const model::Parameters& parameters) {
    Harness harness(parameters);
    harness.write(address::ctrl, ctrl_bit::enable);

    struct Poll {
        long edge;
        int status;
    };
    std::vector<Poll> polls;
    long locked = -1, break_edge = -1, relocked = -1, race_edge = -1;

    harness.set_host([&](Harness& host, long edge) {
        const auto& trace = host.trace();
        if (edge > 0 && trace.back().lock && locked < 0) {
            locked = edge - 1;
            break_edge = edge + 40;
            host.mask_narrow(break_edge, break_edge + 8);
        }
        if (break_edge > 0 && edge > break_edge + 8 && trace.back().lock && relocked < 0) {
            relocked = edge - 1;
            // loss falls 5 edges after the first masked one
            race_edge = edge + 40;
            host.mask_narrow(race_edge - 5, race_edge + 3);
        }
        if (edge == race_edge) host.write(address::status, status_bit::lost);

        if (edge % 32 == 0) {
            const long at = host.next_access_edge();
            host.read(address::status, [&polls, at](int data) { polls.push_back({at, data}); });
        }
        if (!polls.empty() && (polls.back().status & status_bit::lost) && polls.back().edge == edge - 1 &&
            (race_edge < 0 || edge < race_edge - 40))
            host.write(address::status, status_bit::lost);
    });
    harness.run(release_delay + acquire_cycles + 100 + 2 * acquire_cycles + 200);
    const auto& trace = harness.trace();

    checks.expect(locked > 0 && relocked > 0, "lock came, broke and came again");
    if (locked < 0 || relocked < 0) return;

    const long loss = harness.find(locked, [](const Edge& edge) { return !edge.lock; });
    checks.equal(loss, expected_loss(trace, locked), "loss edge");
    checks.expect(all_between(harness, loss, relocked, [](const Edge& edge) { return edge.enable && !edge.hold; }),
                  "without relock the loop stays released");

    long seen = -1, cleared = -1;
    for (const Poll& poll : polls) {
        if (poll.edge <= loss) continue;
        if (seen < 0) {
            checks.expect(poll.status & status_bit::lost, "first poll after the loss sees lost");
            seen = poll.edge;
        } else if (cleared < 0 && poll.edge < race_edge) {
            checks.expect(!(poll.status & status_bit::lost), "lost cleared by the host's write");
            cleared = poll.edge;
        }
    }
    checks.expect(seen > 0 && cleared > 0, "host polled after the loss");

    const long relock_expected = [&] {
        int run = 0;
        for (long edge = loss + 1; edge < harness.edges(); ++edge) {
            run = trace[edge - narrow_stages].narrow ? run + 1 : 0;
            if (run >= default_lock_count) return edge;
        }
        return -1L;
    }();
    checks.equal(relocked, relock_expected, "lock rises again without a restart");

    const long second_loss = harness.find(relocked, [](const Edge& edge) { return !edge.lock; });
    checks.equal(second_loss, race_edge, "second loss on the edge of the clear");
    checks.expect(status_after(harness, race_edge) >= 0 && (status_after(harness, race_edge) & status_bit::lost),
                  "the loss wins over a clear in the same cycle");
    bool later = false;
    for (const Poll& poll : polls)
        if (poll.edge > race_edge) {
            checks.expect(poll.status & status_bit::lost, "poll after the second loss sees lost");
            later = true;
            break;
        }
    checks.expect(later, "host polled after the second loss");
}

void relock_after_loss(Checks& checks, const model::Parameters& parameters) {
    const std::set<int> outcomes = search_outcomes(parameters, 16);
    Harness harness(parameters);
    harness.write(address::ctrl, ctrl_bit::enable | ctrl_bit::relock);
    long locked = -1, disable_write = -1;
    harness.set_host([&](Harness& host, long edge) {
        const auto& trace = host.trace();
        if (edge > 0 && trace.back().lock && locked < 0) {
            locked = edge - 1;
            host.mask_narrow(edge + 40, edge + 48);
        }
        if (edge == release_delay + acquire_cycles + 100 + restart_delay + acquire_cycles) {
            disable_write = host.next_access_edge();
            host.write(address::ctrl, ctrl_bit::relock);
        }
    });
    harness.run(release_delay + acquire_cycles + 100 + restart_delay + acquire_cycles + 20);
    const auto& trace = harness.trace();

    checks.expect(locked > 0, "first lock");
    if (locked < 0) return;
    const long loss = harness.find(locked, [](const Edge& edge) { return !edge.lock; });
    checks.equal(loss, expected_loss(trace, locked), "loss edge");
    if (loss < 0) return;
    checks.expect(trace[loss].hold && !trace[loss].enable, "hold high and pumps off at the loss");
    checks.expect(status_after(harness, loss) & status_bit::lost, "lost set");
    check_sequence(checks, harness, loss, restart_delay, outcomes, default_lock_count, "relock");

    checks.expect(disable_write > 0, "enable cleared at the end");
    if (disable_write < 0) return;
    const Edge& after = trace[disable_write + 1];
    checks.expect(after.hold && !after.enable && !after.lock, "clearing enable holds and unlocks on the next edge");
}

// ----------------------------------------------------------------------------
// Forced band
// ----------------------------------------------------------------------------

void band_force(Checks& checks, const model::Parameters& parameters) {
    const std::set<int> outcomes = search_outcomes(parameters, 16);
    const int serving = *outcomes.rbegin();
    checks.expect(serving >= 0, "some band serves N = 16");
    if (serving < 0) return;

    // a band that serves: no search, and the loop locks in it
    {
        Harness harness(parameters);
        harness.write(address::ctrl, ctrl_bit::enable | ctrl_bit::band_force | ctrl_bit::band_value(serving));
        harness.run(forced_release_delay + acquire_cycles + 100);
        const Sequence sequence =
            check_sequence(checks, harness, 0, forced_release_delay, {serving}, default_lock_count, "served band");
        checks.expect(all_between(harness, sequence.release, harness.edges(), [serving](const Edge& edge) { return edge.band == serving; }),
                      "band held at band_value");
        const int status = harness.trace().back().status;
        checks.expect(status >= 0 && (status & status_bit::lock) && !(status & status_bit::search_done),
                      "STATUS shows lock without search_done");
    }

    // a band whose tuning misses N = 16, so the time-out must follow
    {
        const double target = 16 * model::reference_frequency;
        int far = -1;
        double farthest = 0;
        for (int band = 0; band < model::bands; ++band) {
            const auto& curve = parameters.band[band].frequency.y;
            const auto [low, high] = std::minmax_element(curve.begin(), curve.end());
            const double miss = std::max(*low / target, target / *high);
            if (miss > 1 && miss > farthest) {
                far = band;
                farthest = miss;
            }
        }
        checks.expect(far >= 0, "some band's tuning misses N = 16");
        if (far < 0) return;
        Harness harness(parameters);
        harness.write(address::ctrl, ctrl_bit::enable | ctrl_bit::band_force | ctrl_bit::band_value(far));
        harness.run(forced_release_delay + acquire_cycles + 100);
        const long release = harness.find(0, [](const Edge& edge) { return edge.enable; });
        checks.equal(release, forced_release_delay, "far band: release edge");
        if (release < 0) return;
        checks.equal(harness.trace()[release].band, far, "far band: band_value applied");
        const long timeout = harness.find(release, [](const Edge& edge) { return edge.hold; });
        checks.equal(timeout - release, acquire_cycles, "far band: time-out");
    }
}

// ----------------------------------------------------------------------------
// Registers
// ----------------------------------------------------------------------------

// Writes made while locked at N = 16; a refused one must leave the loop
// locked, keep the old value and set write_error.
void register_refusals(Checks& checks, const model::Parameters& parameters) {
    Harness harness(parameters);
    harness.write(address::ctrl, ctrl_bit::enable);

    struct Access {
        bool write;
        int address;
        int data;
        int expected;           // read data expected, or -1 after a write
        const char* what;
    };
    const std::vector<Access> script = {
        {false, address::ratio, 0, 16, "RATIO reset value"},
        {false, address::cfg, 0, 64, "CFG reset value"},
        {false, address::ctrl, 0, ctrl_bit::enable, "CTRL read back"},
        {true, address::ratio, 9, -1, ""},
        {false, address::ratio, 0, 16, "RATIO kept after 9"},
        {false, address::status, 0, status_bit::write_error, "write_error after RATIO = 9"},
        {true, address::status, status_bit::write_error, -1, ""},
        {false, address::status, 0, 0, "write_error cleared"},
        {true, address::ratio, 17, -1, ""},
        {false, address::ratio, 0, 16, "RATIO kept after 17"},
        {true, address::status, status_bit::write_error, -1, ""},
        {true, address::ratio, 42, -1, ""},
        {false, address::ratio, 0, 16, "RATIO kept after 42 (low bits 10)"},
        {false, address::status, 0, status_bit::write_error, "write_error after RATIO = 42"},
        {true, address::status, 0, -1, ""},
        {false, address::status, 0, status_bit::write_error, "a zero write leaves write_error"},
        {true, address::status, status_bit::write_error, -1, ""},
        {true, address::ratio, 0, -1, ""},
        {false, address::ratio, 0, 16, "RATIO kept after 0"},
        {true, address::status, status_bit::write_error, -1, ""},
        {true, address::cfg, 31, -1, ""},
        {false, address::cfg, 0, 64, "CFG kept after 31"},
        {false, address::status, 0, status_bit::write_error, "write_error after CFG = 31"},
        {true, address::status, status_bit::write_error, -1, ""},
        {true, address::cfg, 8, -1, ""},
        {false, address::cfg, 0, 64, "CFG kept after 8"},
        {true, address::status, status_bit::write_error, -1, ""},
        {true, address::cfg, 32, -1, ""},
        {false, address::cfg, 0, 32, "CFG takes 32"},
        {true, address::cfg, 255, -1, ""},
        {false, address::cfg, 0, 255, "CFG takes 255"},
        {true, address::cfg, 64, -1, ""},
        {false, address::status, 0, 0, "no write_error from legal writes"},
    };
    std::vector<int> results(script.size(), -1);
    long started = -1;
    harness.set_host([&](Harness& host, long edge) {
        if (started >= 0 || edge == 0 || !host.trace().back().lock) return;
        started = host.next_access_edge();
        for (std::size_t i = 0; i < script.size(); ++i) {
            const Access& access = script[i];
            if (access.write)
                host.write(access.address, access.data);
            else
                host.read(access.address, [&results, i](int data) { results[i] = data; });
        }
    });
    harness.run(release_delay + acquire_cycles + static_cast<long>(script.size()) + 100);

    checks.expect(started > 0, "lock came before the writes");
    if (started < 0) return;
    for (std::size_t i = 0; i < script.size(); ++i) {
        const Access& access = script[i];
        if (access.write) continue;
        // STATUS also carries lock, search_done and band, which are not the subject here
        const int mask = access.address == address::status ? (status_bit::lost | status_bit::write_error) : 0xff;
        checks.equal(results[i] & mask, access.expected, access.what);
    }
    checks.expect(all_between(harness, started, harness.edges(), [](const Edge& edge) { return edge.lock && edge.ratio == 16; }),
                  "loop stays locked at N = 16 through refused writes");
}

void short_lock_count(Checks& checks, const model::Parameters& parameters) {
    const std::set<int> outcomes = search_outcomes(parameters, 16);
    Harness harness(parameters);
    harness.write(address::cfg, 32);
    harness.write(address::ctrl, ctrl_bit::enable);
    harness.run(release_delay + acquire_cycles + 100);
    check_sequence(checks, harness, 1, release_delay, outcomes, 32, "lock_count 32");
}

}  // namespace

// ----------------------------------------------------------------------------
// Case list
// ----------------------------------------------------------------------------

std::vector<Case> cases() {
    std::vector<Case> list;
    for (int ratio = 10; ratio <= 16; ++ratio)
        list.push_back({"cold_start_n" + std::to_string(ratio),
                        [ratio](Checks& checks, const model::Parameters& parameters) { cold_start(checks, parameters, ratio); }});
    list.push_back({"no_band_serves", no_band_serves});
    list.push_back({"band_zero_too_fast", band_zero_too_fast});
    list.push_back({"no_feedback", no_feedback});
    list.push_back({"never_locks", never_locks});
    list.push_back({"ratio_write_while_locked", ratio_write_while_locked});
    list.push_back({"loss_seen_by_slow_host", loss_seen_by_slow_host});
    list.push_back({"relock_after_loss", relock_after_loss});
    list.push_back({"band_force", band_force});
    list.push_back({"register_refusals", register_refusals});
    list.push_back({"short_lock_count", short_lock_count});
    return list;
}

}  // namespace kitspan::logic
