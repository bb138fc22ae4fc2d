// Logic bench: taprill_top trained and run by the link model, with every loop closed.
#include <algorithm>
#include <cmath>
#include <ctime>
#include <exception>
#include <fstream>
#include <map>
#include <optional>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

#include "taprill/figures.hpp"
#include "taprill/run.hpp"
#include "taprill/standin.hpp"
#ifdef TAPRILL_HAVE_RTL
#include "taprill/verilated_logic.hpp"
#endif

using namespace taprill;

namespace {

struct Outcome {
    std::string name;
    bool pass = false;
    std::string detail;
};

std::vector<Outcome> outcomes;

void report(const std::string& name, bool pass, const std::string& detail)
{
    outcomes.push_back({name, pass, detail});
    std::cerr << (pass ? "pass " : "FAIL ") << name << ": " << detail << std::endl;
}

std::string summary(const CaseResult& result)
{
    std::ostringstream text;
    text << (result.trained ? "trained" : result.failed ? "training failed" : "training unfinished") << " in " << result.train_us
         << " us, flags " << reg::flag_names(result.flags) << ", " << result.check.bits << " bits, " << result.errors
         << " errors (logic " << result.logic_errors << "), gap " << result.gap_tck << " tCK, cpt " << result.cpt
         << ", sampling edges in the line at a code change " << result.switch_hits;
    return text.str();
}

constexpr long short_bits = 4000;

// A short run whose codes a case checks; an untrained run is reported as the case's failure.
std::optional<CaseResult> short_run(const std::string& name, const LogicFactory& factory, const LinkParameters& parameters,
                                    const ModeCase& mode)
{
    CaseOptions options;
    options.bits = short_bits;
    auto result = run_case(factory, parameters, mode, options);
    if (!result.trained) {
        report(name, false, summary(result));
        return std::nullopt;
    }
    return result;
}

bool clean(const CaseResult& result, long bits, int tccd)
{
    return result.trained && result.errors == 0 && result.check.bits >= bits && result.logic_errors == 0 && result.odt_faults == 0
           && result.missing_events == 0 && result.switch_hits == 0 && result.gap_tck <= tccd + 2;
}

// The narrowest gate margin of the codes the logic used, by the reference routine's window: after
// any other read at the trained gap, and before edge -2 after an idle bus or after the other rank.
double gate_margin(const LinkParameters& parameters, const ModeCase& mode, const LaneFaults& faults, const CaseResult& result)
{
    const auto codes = codes_found(mode_characterisation(parameters, mode, faults), result.taken, result.vref_code, result.trim_rise,
                                   result.trim_fall, result.gap_tck, 8, result.cpt);
    double narrowest = 1e300;
    for (const auto& rank : codes.ranks)
        narrowest = std::min(narrowest, rank.gate_margin_ps);
    return narrowest;
}

// The trim rule on a noiseless slicer with calibration input zero: d0 at code 0, the sign that
// moves the threshold towards turning d0 over, then the largest magnitude still deciding d0.
int rule_code(const std::vector<double>& trip_mv, double shift_mv)
{
    const auto decide = [&](int code) { return 0 > trip_mv.at(static_cast<std::size_t>(code)) + shift_mv; };
    const bool d0 = decide(0);
    const bool up = trip_mv.at(32 + 31) > trip_mv.at(31);
    const int sign = (d0 == up) ? 32 : 0;
    int magnitude = 0;
    for (int bit = 16; bit > 0; bit >>= 1)
        if (decide(sign + (magnitude | bit)) == d0)
            magnitude |= bit;
    return sign + magnitude;
}

// Codes of the logic against the reference routine on the same characterisation (2D1R1R).
// The logic finds by pass and fail what the reference reads from the tables, so they agree
// within the logic's own steps: one trim step, 10 VREF codes (the logic sees the eye at the
// slicer with its ISI, the reference the pad's levels), 2 gate codes of cpt, 6 DQS codes (4 a
// sweep step) and 2 first-edge codes. The gate opening may differ by half of the latch's open
// allowance less its open latency (the logic's late end is 7/32 tCK before edge -2, the
// reference's exactly gate_open_ps), one window stride of tCK/32 and two fine codes.
void logic_codes(const std::string& name, const LogicFactory& factory, const LinkParameters& parameters)
{
    const auto table = mode_table(900);
    const auto& mode = mode_case(table, "2D1R1R");
    const auto trained = short_run(name, factory, parameters, mode);
    if (!trained)
        return;
    const auto& result = *trained;
    const auto measured = mode_characterisation(parameters, mode);
    const auto found = codes_found(measured, result.taken, result.vref_code, result.trim_rise, result.trim_fall, result.gap_tck,
                                   CaseOptions{}.tccd, result.cpt);
    const auto reference = reference_codes(measured, {});
    const double tck = measured.tck_ps;
    const auto& fine = measured.gate_fine;
    const double fine_step = (fine.last() - fine.first()) / (fine.codes.back() - fine.codes.front());
    const double open_tolerance = 0.5 * (7.0 / 32 * tck - measured.gate_open_ps) + tck / 32 + 2 * fine_step;

    std::ostringstream text;
    bool pass = true;
    const auto compare = [&](const std::string& what, double logic, double expected, double tolerance) {
        const bool near = std::fabs(logic - expected) <= tolerance;
        pass = pass && near;
        text << (near ? "" : "OUT ") << what << " " << logic << " against " << expected << " (within " << tolerance << "), ";
    };
    const auto sign_ok = [](int a, int b) { return (a & 32) == (b & 32) || (a & 31) + (b & 31) <= 1; };
    pass = pass && sign_ok(found.trim_rise, reference.trim_rise) && sign_ok(found.trim_fall, reference.trim_fall);
    compare("trim_rise", found.trim_rise & 31, reference.trim_rise & 31, 1);
    compare("trim_fall", found.trim_fall & 31, reference.trim_fall & 31, 1);
    compare("vref", found.vref_code, reference.vref_code, 10);
    compare("gap_tck", found.gap_tck, reference.gap_tck, 0);
    compare("cpt", found.cpt, reference.cpt, 2);
    for (std::size_t r = 0; r < reference.ranks.size(); ++r) {
        const std::string rank = "rank" + std::to_string(r) + "_";
        compare(rank + "dqs_code", found.ranks[r].dqs_code, reference.ranks[r].dqs_code, 6);
        compare(rank + "first_code", found.ranks[r].first_code, reference.ranks[r].first_code, 2);
        compare(rank + "open_late_ps", found.ranks[r].open_late_ps, reference.ranks[r].open_late_ps, open_tolerance);
    }
    report(name, pass, text.str());
}

// Reset, then the whole training at tCCD 8 with one guard step; true if it finished.
bool train(LinkRun& run, const ModeCase& mode)
{
    run.reset();
    run.cycles(4);
    run.write(reg::config, reg::config_word(mode.mode, 8, 1));
    run.write(reg::control, reg::train);
    run.wait([&] { return run.outputs().train_done || run.outputs().train_fail; }, 200000);
    return run.outputs().train_done;
}

// The 1 level moved to VDDQ with each rank's 0 level kept, as the lane measures it (0.988 to
// 1.0 x VDDQ against the synthetic tables' 0.975). The pulses grow with the swing.
LinkParameters one_level_at_vddq(const LinkParameters& parameters)
{
    LinkParameters out = parameters;
    for (auto* channel : {&out.two_dimm, &out.one_dimm}) {
        const double rise = out.ctle_gain * (out.measured.vddq - out.pulse_vref_v) * 1e3 - channel->one_mv;
        for (auto* pulse : {&channel->near, &channel->far}) {
            double swing = 0;
            for (double t = pulse->start_ps; t <= pulse->start_ps + pulse->span_ps(); t += out.ui_ps)
                swing += pulse->at(t);
            for (auto& tap : pulse->mv)
                tap *= 1 + rise / swing;
        }
        channel->one_mv += rise;
    }
    return out;
}

// VREF against the eye that the logic itself finds when the DAC reaches past both of its limits.
// A stretched table (0.60 to 1.05 x VDDQ) gives each rank's limits in 2D1R1R. At the code trained
// with the real table the worst rank must keep three quarters of the margin it has at the
// middle of the ranks' overlap.
void vref_centre(const std::string& name, const LogicFactory& factory, const LinkParameters& parameters)
{
    const auto table = mode_table(900);
    const auto& mode = mode_case(table, "2D1R1R");
    const double vddq = parameters.measured.vddq;

    // limits with the stretched table
    LinkParameters stretched = parameters;
    auto& ratio = stretched.measured.vref_ratio;
    for (int code = 0; code < 64; ++code)
        ratio[code] = 0.60 + 0.45 * code / 63;
    const LaneFaults faults;
    auto logic = factory(mode, faults);
    LinkRun run(*logic, stretched, mode, faults, 3);
    if (!train(run, mode)) {
        report(name, false, "training with the stretched table did not finish, flags " + reg::flag_names(run.read(reg::flags)));
        return;
    }
    double floor = 0, ceiling = vddq;
    std::ostringstream text;
    text << "stretched table:";
    for (int rank = 0; rank < 2; ++rank) {
        const std::uint32_t eye = run.read(reg::rank_eye + rank);
        const int low = eye >> 16 & 63, high = eye >> 24 & 63;
        if (low == 0 || high == 63) {
            report(name, false, "rank " + std::to_string(rank) + " passes at an end of the stretched table (codes " + std::to_string(low)
                                    + " to " + std::to_string(high) + ")");
            return;
        }
        floor = std::max(floor, ratio[low] * vddq);
        ceiling = std::min(ceiling, ratio[high] * vddq);
        text << " rank " << rank << " " << ratio[low] * vddq << " to " << ratio[high] * vddq << " V,";
    }

    // the code trained with the real table
    const auto trained = short_run(name, factory, parameters, mode);
    if (!trained)
        return;
    const auto& result = *trained;
    const double level = parameters.measured.vref_ratio.at(static_cast<std::size_t>(result.vref_code & 63)) * vddq;
    const double best = 0.5 * (ceiling - floor), margin = std::min(ceiling - level, level - floor);
    text << " best margin " << best * 1e3 << " mV; real table: code " << result.vref_code << " (" << level << " V), margin "
         << margin * 1e3 << " mV";
    report(name, best > 0 && margin >= 0.75 * best && clean(result, short_bits, 8), text.str());
}

// Training, then mission reads with one strobe cut after `edges` edges (none at all for 0),
// then frame_rst and mission reads again.
void missing_strobe(const std::string& name, const LogicFactory& factory, const LinkParameters& parameters, const ModeCase& mode, int edges)
{
    LaneFaults faults;
    std::ostringstream text;
    auto logic = factory(mode, faults);
    LinkRun run(*logic, parameters, mode, faults, 7);
    if (!train(run, mode)) {
        report(name, false, "training did not finish, flags " + reg::flag_names(run.read(reg::flags)));
        return;
    }

    // the 40th mission read returns no strobe
    run.write(reg::mission_reads, 200);
    run.start_check();
    run.lane().drop_strobe(run.lane().reads() + 40, edges);
    run.write(reg::control, reg::start_mission);
    run.cycles(4);
    run.wait([&] { return (run.read(reg::status) & 15) != reg::step_mission; }, 20000);
    const auto flags = run.read(reg::flags);
    const bool flagged = flags >> reg::missing & 1;
    text << "first mission: " << run.check().reads << " reads, flags " << reg::flag_names(flags) << ", lane missing events "
         << run.lane().missing_events();

    // recovery: frame_rst, flags cleared, then every burst must be right
    run.write(reg::control, reg::frame_reset | reg::flags_clear);
    run.cycles(32);
    run.write(reg::mission_reads, 100);
    run.start_check();
    run.write(reg::control, reg::start_mission);
    run.cycles(4);
    run.wait([&] { return (run.read(reg::status) & 15) != reg::step_mission; }, 20000);
    run.cycles(64);
    const auto& check = run.check();
    const long errors = check.errors + 16 * std::max(0L, check.reads - check.received);
    text << "; after frame_rst " << check.reads << " reads, " << check.received << " received, " << errors << " errors";
    report(name, flagged && check.reads == 100 && errors == 0, text.str());
}

// Bit 0 after a read of the same rank at the trained spacing, and after 1 us of idle bus, for
// each rank of 2D1R1R. 160 reads a sequence let the 16-bit bursts walk the whole PRBS7 period,
// so bit 0 is sent at both values; every bit must be right.
void bit0_sequences(const std::string& name, const LogicFactory& factory, const LinkParameters& parameters)
{
    const auto table = mode_table(900);
    const auto& mode = mode_case(table, "2D1R1R");
    LaneFaults faults;
    auto logic = factory(mode, faults);
    LinkRun run(*logic, parameters, mode, faults, 5);
    if (!train(run, mode)) {
        report(name + "_same_rank", false, "training did not finish, flags " + reg::flag_names(run.read(reg::flags)));
        report(name + "_after_idle", false, "training did not finish");
        return;
    }

    constexpr int reads = 160;
    const long idle_cycles = std::lround(1e6 / (4 * parameters.measured.tck_ps));
    const auto verdict = [&](const std::string& label, long issued, int least_spacing_tck, int most_spacing_tck) {
        run.cycles(64);
        const auto& check = run.check();
        const long errors = check.errors + 16 * std::max(0L, check.reads - check.received);
        std::ostringstream text;
        text << check.received << " of " << issued << " bursts, bit 0 sent " << check.bit0_zeros << " times as 0 and " << check.bit0_ones
             << " as 1, " << check.bit0_errors << " bit-0 errors, " << errors << " errors, reads of the rank at least " << check.min_same_tck
             << " tCK apart, flags " << reg::flag_names(run.read(reg::flags));
        report(label, check.reads == issued && errors == 0 && check.bit0_zeros >= 32 && check.bit0_ones >= 32
                          && check.min_same_tck >= least_spacing_tck && check.min_same_tck <= most_spacing_tck,
               text.str());
    };

    // one rank alone at the trained spacing
    for (std::uint32_t rank = 0; rank < 2; ++rank) {
        run.write(reg::mission, rank | rank << 2);
        run.write(reg::mission_reads, reads);
        run.start_check();
        run.write(reg::control, reg::start_mission);
        run.cycles(4);
        run.wait([&] { return (run.read(reg::status) & 15) != reg::step_mission; }, reads * 12 + 4000);
        verdict(name + "_same_rank_" + std::to_string(rank), reads, 10, 10);
    }

    // single reads, each after 1 us of idle bus
    for (std::uint32_t rank = 0; rank < 2; ++rank) {
        run.write(reg::mission, rank | rank << 2);
        run.write(reg::mission_reads, 1);
        run.start_check();
        for (int read = 0; read < reads; ++read) {
            run.cycles(idle_cycles);
            run.write(reg::control, reg::start_mission);
            run.cycles(4);
            run.wait([&] { return (run.read(reg::status) & 15) != reg::step_mission; }, 4000);
        }
        verdict(name + "_after_idle_" + std::to_string(rank), reads, static_cast<int>(idle_cycles * 4), 1 << 30);
    }
}

// Cases known to fail, a line each: NAME followed by its reason.
std::map<std::string, std::string> read_misses(const std::string& path)
{
    std::map<std::string, std::string> misses;
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error("cannot read " + path);
    for (std::string line; std::getline(file, line);) {
        if (line.empty() || line[0] == '#')
            continue;
        std::istringstream words(line);
        std::string name, reason;
        words >> name;
        std::getline(words >> std::ws, reason);
        if (reason.empty())
            throw std::runtime_error(path + ": no reason for " + name);
        misses[name] = reason;
    }
    return misses;
}

}  // namespace

int main(int argc, char** argv)
{
    std::string folder = "tests/cases", logic_name;
    long bits = 20000;
    int steps = 64;
    for (int i = 1; i < argc; ++i) {
        const std::string word = argv[i];
        const auto equals = word.find('=');
        const std::string key = word.substr(0, equals), value = equals == std::string::npos ? "" : word.substr(equals + 1);
        if (key == "cases")
            folder = value;
        else if (key == "logic")
            logic_name = value;
        else if (key == "bits")
            bits = std::stol(value);
        else if (key == "steps")
            steps = std::stoi(value);
        else {
            std::cerr << "usage: taprill_link_bench [cases=FOLDER] [logic=rtl|stand-in] [bits=N] [steps=N]\n";
            return 2;
        }
    }

    std::map<std::string, std::string> misses;
    try {
        std::vector<std::pair<std::string, LinkParameters>> corners;
        for (const char* corner : {"tt", "slow", "fast"})
            corners.push_back({corner, LinkParameters::from(Record::read(folder + "/characterisation_" + corner + ".txt"))});

#ifdef TAPRILL_HAVE_RTL
        if (logic_name.empty())
            logic_name = "rtl";
#endif
        LogicFactory factory;
        const LinkParameters* current = nullptr;
        if (logic_name == "stand-in")
            factory = [&](const ModeCase& mode, const LaneFaults& faults) { return std::make_unique<StandInLogic>(mode_characterisation(*current, mode, faults)); };
#ifdef TAPRILL_HAVE_RTL
        else if (logic_name == "rtl")
            factory = [](const ModeCase&, const LaneFaults&) { return make_verilated_logic(); };
#endif
        else
            throw std::runtime_error(logic_name.empty() || logic_name == "rtl" ? "this build has no Verilated taprill_top, so the logic cannot be tested"
                                                                           : "unknown logic " + logic_name);
        std::cerr << "logic: " << logic_name << std::endl;

        const auto table = mode_table(900);
        CaseOptions options;
        options.bits = bits;

        // every mode case at every corner
        for (const auto& [corner, parameters] : corners) {
            current = &parameters;
            for (const auto& mode : table) {
                const auto result = run_case(factory, parameters, mode, options);
                const double margin = result.trained ? gate_margin(parameters, mode, {}, result) : 0;
                report(mode.name + "_" + corner, clean(result, bits, 8) && margin >= 0,
                       summary(result) + ", gate margin " + std::to_string(margin) + " ps");
            }
        }
        // DRAM driver at 34 ohm -10% and +10%: against the 24 ohm of the controller's termination
        // and the idle rank's ODT, the swing moves by +6.3% and -5.6%; every mode from the reset code
        for (std::size_t c = 1; c < corners.size(); ++c)
            for (const auto& [ohm, scale] : {std::pair<const char*, double>{"30_6", 1.063}, {"37_4", 0.944}}) {
                LinkParameters driver = corners[c].second;
                for (auto* pulse : {&driver.two_dimm.near, &driver.two_dimm.far, &driver.one_dimm.near, &driver.one_dimm.far})
                    for (auto& tap : pulse->mv)
                        tap *= scale;
                current = &driver;
                for (const auto& mode : table) {
                    const auto result = run_case(factory, driver, mode, options);
                    report(mode.name + "_" + corners[c].first + "_driver_" + ohm + "_ohm", clean(result, bits, 8), summary(result));
                }
            }

        const auto& typical = corners[0].second;
        current = &typical;
        const auto& pair = mode_case(table, "2D1R1R");

        // an offset beyond the trim range must be flagged, on either slicer
        for (int side = 0; side < 2; ++side) {
            CaseOptions beyond = options;
            (side == 0 ? beyond.faults.trip_rise_shift_mv : beyond.faults.trip_fall_shift_mv) = side == 0 ? 90 : -90;
            const auto result = run_case(factory, typical, pair, beyond);
            const int flag = side == 0 ? reg::trim_rise : reg::trim_fall;
            report(std::string("offset_beyond_trim_") + (side == 0 ? "rise" : "fall"),
                   result.failed && !result.trained && (result.flags >> flag & 1), summary(result));
        }

        // offsets inside the trim range end at the rule's code, within one step for the noise
        for (double shift : {-11.0, -0.5, 0.5, 9.0, 40.0})
            for (int side = 0; side < 2; ++side) {
                CaseOptions inside = options;
                (side == 0 ? inside.faults.trip_rise_shift_mv : inside.faults.trip_fall_shift_mv) = shift;
                const auto result = run_case(factory, typical, pair, inside);
                const auto& trip = side == 0 ? typical.measured.trip_rise_mv : typical.measured.trip_fall_mv;
                const int expected = rule_code(trip, shift), got = side == 0 ? result.trim_rise : result.trim_fall;
                const bool near = ((got & 32) == (expected & 32) && std::abs((got & 31) - (expected & 31)) <= 1)
                                  || (got & 31) + (expected & 31) <= 1;
                std::ostringstream name;
                name << "offset_" << (side == 0 ? "rise_" : "fall_") << (shift < 0 ? "minus_" : "plus_") << std::fabs(shift) << "_mv";
                std::string label = name.str();
                std::replace(label.begin(), label.end(), '.', '_');
                report(label, clean(result, bits, 8) && near,
                       summary(result) + ", trim " + std::to_string(got) + ", rule " + std::to_string(expected));
            }

        missing_strobe("missing_strobe", factory, typical, pair, 0);
        missing_strobe("burst_cut_to_5_edges", factory, typical, pair, 5);

        // one isolated read followed by idle
        {
            CaseOptions single = options;
            single.bits = 16;
            const auto result = run_case(factory, typical, pair, single);
            report("isolated_read", clean(result, 16, 8), summary(result));
        }

        // Reads at 9, 10 and 11 tCK: ranks with equal delays train to tccd + 2. At 9 tCK the gate
        // window of these tables is under the least margin, so a flag is a pass there too.
        const auto equal = mode_table(0);
        for (int tccd : {7, 8, 9}) {
            CaseOptions spacing = options;
            spacing.tccd = tccd;
            const auto result = run_case(factory, typical, mode_case(equal, "2D1R1R"), spacing);
            const bool exact = result.check.min_gap_tck == tccd + 2 && result.check.max_gap_tck == tccd + 2;
            const bool refused = tccd == 7 && result.failed && (result.flags >> reg::window & 1 || result.flags >> reg::verify & 1);
            report("gap_" + std::to_string(tccd + 2) + "_tck", (clean(result, bits, tccd) && exact) || refused, summary(result));
        }
        {
            const auto result = run_case(factory, typical, mode_case(equal, "2D2R2R"), options);
            report("equal_rank_delays", clean(result, bits, 8) && result.gap_tck == 10, summary(result));
        }

        // A slow latch close leaves under 0.1 tCK at 10 tCK, so the guard is raised once.
        {
            LinkParameters slow_close = typical;
            slow_close.measured.gate_close_ps = 500;
            current = &slow_close;
            const auto result = run_case(factory, slow_close, pair, options);
            report("guard_raise_slow_close", clean(result, bits, 9) && result.gap_tck == 11, summary(result));
            current = &typical;
        }

        // a long run of alternating reads
        {
            CaseOptions long_run = options;
            long_run.bits = 1000000;
            const auto result = run_case(factory, typical, pair, long_run);
            report("bits_1e6", clean(result, long_run.bits, 8), summary(result));
        }

        // strobe 1.25 UI late: only the bit+3 eye is in reach, and training must refuse it
        {
            CaseOptions late = options;
            late.faults.strobe_shift_ps = 1.25 * typical.ui_ps;
            const auto result = run_case(factory, typical, pair, late);
            report("wrong_edge_pairing", result.failed && !result.trained && (result.flags >> reg::dqs_eye & 1), summary(result));
        }

        // VREF DAC 30 mV off either way
        for (double error : {30.0, -30.0}) {
            CaseOptions offset = options;
            offset.faults.vref_error_mv = error;
            const auto result = run_case(factory, typical, pair, offset);
            report(std::string("threshold_error_") + (error > 0 ? "plus" : "minus") + "_30mv", clean(result, bits, 8), summary(result));
        }

        for (const auto& [corner, parameters] : corners) {
            current = &parameters;
            logic_codes("logic_codes_" + corner, factory, parameters);
            bit0_sequences("bit0_" + corner, factory, parameters);
            const auto raised = one_level_at_vddq(parameters);
            current = &raised;
            vref_centre("vref_centre_" + corner, factory, raised);
            current = &parameters;
        }

        // Both ranks' arrival over one tCK in 64 steps, cpt within 2 codes: the tables of the three
        // corners, then the fast corner's gate line slowed to steps 1 to 4 times its own.
        std::vector<std::pair<std::string, LinkParameters>> sweeps = corners;
        for (int ratio = 1; ratio <= 4; ++ratio) {
            LinkParameters scaled = corners[2].second;
            auto& fine = scaled.measured.gate_fine;
            const double first = fine.values.front(), range = fine.values.back() - first;
            for (std::size_t i = 0; i < fine.values.size(); ++i)
                fine.values[i] = first + ratio * range * (fine.codes[i] - fine.codes.front()) / (fine.codes.back() - fine.codes.front());
            sweeps.push_back({"fast_fine_x" + std::to_string(ratio), scaled});
        }
        for (const auto& [table_name, parameters] : sweeps) {
            current = &parameters;
            const double cpt = table_cpt(parameters.measured);
            int failed = 0;
            std::ostringstream misses;
            CaseOptions sweep = options;
            sweep.bits = 2000;
            for (int step = 0; step < steps; ++step) {
                sweep.faults.arrival_shift_ps = step * parameters.measured.tck_ps / steps;
                const auto result = run_case(factory, parameters, pair, sweep);
                if (!clean(result, sweep.bits, 8) || std::fabs(result.cpt - cpt) > 2) {
                    ++failed;
                    misses << " step " << step << " (" << summary(result) << ")";
                }
            }
            report("arrival_sweep_" + table_name, failed == 0,
                   std::to_string(steps - failed) + " of " + std::to_string(steps) + " steps clean, table cpt " + std::to_string(cpt)
                       + misses.str());
        }

        // Every mode case, the codes against the reference and bit 0 on the characterisation that
        // the block runs measured at a corner (measured_CORNER.txt, where one is kept).
        for (const char* corner : {"tt", "slow", "fast"}) {
            const std::string path = folder + "/measured_" + corner + ".txt";
            if (!std::ifstream(path))
                continue;
            const auto measured = LinkParameters::from(Record::read(path));
            current = &measured;
            for (const auto& mode : table) {
                const auto result = run_case(factory, measured, mode, options);
                const double margin = result.trained ? gate_margin(measured, mode, {}, result) : 0;
                report("measured_" + mode.name + "_" + corner, clean(result, bits, 8) && margin >= 0,
                       summary(result) + ", gate margin " + std::to_string(margin) + " ps");
            }
            logic_codes(std::string("measured_logic_codes_") + corner, factory, measured);
            bit0_sequences(std::string("measured_bit0_") + corner, factory, measured);
        }
        misses = read_misses(folder + "/known_misses.txt");
    } catch (const std::exception& error) {
        std::cerr << "taprill_link_bench: " << error.what() << '\n';
        return 1;
    }

    // A listed miss that fails is printed and not counted; one that passes is counted, so that the
    // list is kept exact.
    int failures = 0, listed = 0;
    for (const auto& outcome : outcomes) {
        const auto miss = misses.find(outcome.name);
        if (miss == misses.end()) {
            failures += !outcome.pass;
            if (!outcome.pass)
                std::cout << "# failed: " << outcome.name << '\n';
        } else if (outcome.pass) {
            ++failures;
            std::cout << "# failed: " << outcome.name << " passes but is listed in known_misses.txt\n";
        } else {
            ++listed;
            std::cout << "# listed miss: " << outcome.name << ": " << miss->second << '\n';
        }
    }
    for (const auto& [name, reason] : misses)
        if (std::none_of(outcomes.begin(), outcomes.end(), [&](const Outcome& outcome) { return outcome.name == name; })) {
            ++failures;
            std::cout << "# failed: " << name << " is listed in known_misses.txt but was not run\n";
        }
    std::cout << "failures = " << failures << '\n' << "listed_misses = " << listed << '\n' << "cases = " << outcomes.size() << '\n'
              << "cpu_s = " << static_cast<double>(std::clock()) / CLOCKS_PER_SEC << '\n';
    return 0;
}
