#include "taprill/stimulus.hpp"

#include <algorithm>
#include <cmath>
#include <iomanip>
#include <sstream>
#include <stdexcept>

#include "taprill/prbs.hpp"

namespace taprill {

namespace {

// Piecewise-linear level against time, built from steps with a given edge time.
class Pwl {
public:
    explicit Pwl(double level) { points_.push_back({0, level}); }

    // A ramp centred on t.
    void step(double t, double level, double edge)
    {
        if (level == points_.back().second)
            return;
        const double begin = t - edge / 2;
        if (begin <= points_.back().first)
            throw std::runtime_error("steps of a waveform overlap at " + std::to_string(t * 1e12) + " ps");
        points_.push_back({begin, points_.back().second});
        points_.push_back({t + edge / 2, level});
    }

    double last_time() const { return points_.back().first; }

    std::string text() const
    {
        std::ostringstream out;
        out << std::setprecision(12);
        for (const auto& [t, v] : points_)
            out << "\n+ " << t << ' ' << v;
        return out.str();
    }

private:
    std::vector<std::pair<double, double>> points_;
};

void source(std::ostringstream& out, const std::string& node, const Pwl& wave, double ohm)
{
    out << "v_" << node << ' ' << node << "_src 0 pwl(" << wave.text() << ")\n";
    out << "r_" << node << ' ' << node << "_src " << node << ' ' << ohm << '\n';
}

void level(std::ostringstream& out, const std::string& node, double volts, double ohm)
{
    out << "v_" << node << ' ' << node << "_src 0 " << volts << '\n';
    out << "r_" << node << ' ' << node << "_src " << node << ' ' << ohm << '\n';
}

int code_of(const Record& codes, std::size_t read, int rank, const std::string& name)
{
    const std::string own = "read" + std::to_string(read) + "_" + name;
    return static_cast<int>(codes.number(codes.has(own) ? own : "rank" + std::to_string(rank) + "_" + name));
}

int bit_of(int value, int bit)
{
    return (value >> bit) & 1;
}

// The DRAM's view of one leg: driven high, driven low, or off, over time.
struct Leg {
    Pwl pullup;
    Pwl pulldown;
};

}  // namespace

LanePlan LanePlan::from(const Record& record)
{
    LanePlan plan;
    auto take = [&](const char* key, auto& field) {
        if (record.has(key))
            field = static_cast<std::remove_reference_t<decltype(field)>>(record.number(key));
    };
    take("tck_ps", plan.tck_ps);
    take("start_tck", plan.start_tck);
    take("reads", plan.reads);
    take("gap_tck", plan.gap_tck);
    take("lead_gap_tck", plan.lead_gap_tck);
    take("cl_tck", plan.cl_tck);
    take("dram_edge_ps", plan.dram_edge_ps);
    take("jitter_ps", plan.jitter_ps);
    take("jitter_seed", plan.jitter_seed);
    take("prbs_state", plan.prbs_state);
    take("vdd", plan.vdd);
    take("vddq", plan.vddq);
    take("pullup_on", plan.pullup_on);
    take("pullup_off", plan.pullup_off);
    take("pulldown_on", plan.pulldown_on);
    take("pulldown_off", plan.pulldown_off);
    take("bus_delay_ps", plan.bus_delay_ps);
    take("bus_edge_ps", plan.bus_edge_ps);
    take("clock_edge_ps", plan.clock_edge_ps);
    take("source_ohm", plan.source_ohm);
    take("predriver_ohm", plan.predriver_ohm);
    take("frame_reset_tck", plan.frame_reset_tck);
    take("frame_reset_width_tck", plan.frame_reset_width_tck);
    take("code_load_tck", plan.code_load_tck);
    if (record.has("rank_order")) {
        plan.ranks.clear();
        for (double rank : record.numbers("rank_order"))
            plan.ranks.push_back(static_cast<int>(rank));
    }
    if (record.has("flyby_ps"))
        plan.flyby_ps = record.numbers("flyby_ps");
    if (record.has("strobe_source"))
        plan.strobe_source = record.number("strobe_source") != 0;
    if (record.has("gate_train"))
        plan.gate_train = record.number("gate_train") != 0;
    if (record.has("odt_one"))
        plan.odt_one = record.number("odt_one") != 0;
    if (record.has("controller_buses"))
        plan.controller_buses = record.number("controller_buses") != 0;
    return plan;
}

Gauss::Gauss(unsigned seed) : engine_(seed) {}

double Gauss::next()
{
    if (has_spare_) {
        has_spare_ = false;
        return spare_;
    }
    constexpr double pi = 3.14159265358979323846;
    const double u1 = (engine_() + 0.5) / 4294967296.0;
    const double u2 = (engine_() + 0.5) / 4294967296.0;
    const double radius = std::sqrt(-2 * std::log(u1));
    spare_ = radius * std::sin(2 * pi * u2);
    has_spare_ = true;
    return radius * std::cos(2 * pi * u2);
}

Stimulus make_stimulus(const LanePlan& plan, const Record& codes)
{
    const double tck = plan.tck_ps * 1e-12, ui = tck / 2;
    const double edge = plan.dram_edge_ps * 1e-12;
    const int ranks = static_cast<int>(plan.flyby_ps.size());
    for (int rank : plan.ranks)
        if (rank < 0 || rank >= ranks)
            throw std::runtime_error("rank " + std::to_string(rank) + " has no fly-by delay");
    auto schedule = alternating(plan.reads, plan.ranks, plan.start_tck, plan.gap_tck);
    if (plan.lead_gap_tck > 0)
        for (std::size_t i = 1; i < schedule.size(); ++i)
            schedule[i].command_tck += plan.lead_gap_tck - plan.gap_tck;
    Prbs7 prbs(static_cast<std::uint8_t>(plan.prbs_state));
    Gauss jitter(plan.jitter_seed);
    auto jittered = [&](double t) { return t + plan.jitter_ps * 1e-12 * jitter.next(); };

    Stimulus stimulus;
    stimulus.plan = plan;
    std::vector<Leg> dq, dqs_t, dqs_c;
    std::vector<Pwl> odt;
    Pwl strobe(0);
    std::vector<std::vector<std::pair<double, double>>> reading(ranks);
    for (int r = 0; r < ranks; ++r) {
        for (auto* legs : {&dq, &dqs_t, &dqs_c})
            legs->push_back({Pwl(plan.pullup_off), Pwl(plan.pulldown_off)});
        odt.emplace_back(plan.vdd);
    }
    auto drive = [&](Leg& leg, double t, int value) {
        leg.pullup.step(t, value == 1 ? plan.pullup_on : plan.pullup_off, edge);
        leg.pulldown.step(t, value == 0 ? plan.pulldown_on : plan.pulldown_off, edge);
    };

    // DRAM side: preamble "10", sixteen bits edge-aligned with DQS, postamble low, then Hi-Z
    for (const auto& read : schedule) {
        Burst burst;
        burst.rank = read.rank;
        burst.command_ps = read.command_tck * plan.tck_ps;
        const double preamble = read.command_tck * tck + plan.cl_tck * tck + plan.flyby_ps[read.rank] * 1e-12;
        const double edge0 = preamble + tck;
        burst.edge0_ps = edge0 * 1e12;
        const auto bits = prbs.take(16);
        std::copy(bits.begin(), bits.end(), burst.bits.begin());
        const std::string prefix = "rank" + std::to_string(read.rank) + "_";
        if (codes.has(prefix + "open_late_ps"))
            burst.open_late_ps = burst.command_ps + codes.number(prefix + "open_late_ps");
        for (const char* name : {"coarse", "gate_code", "dqs_code", "first_code"})
            if (codes.has(prefix + name) || codes.has("read" + std::to_string(stimulus.bursts.size()) + "_" + name))
                burst.codes.emplace_back(name, code_of(codes, stimulus.bursts.size(), read.rank, name));

        const int r = read.rank;
        reading[r].push_back({preamble - tck, edge0 + 9 * tck});
        if (plan.strobe_source)
            for (int e = -2; e < 16; ++e)
                strobe.step(jittered(edge0 + e * ui), e % 2 == 0 ? plan.vdd : 0, plan.bus_edge_ps * 1e-12);
        const double start = jittered(preamble);
        drive(dqs_t[r], start, 1);
        drive(dqs_c[r], start, 0);
        drive(dq[r], start, 1);
        for (int e = -1; e < 16; ++e) {
            const double t = jittered(edge0 + e * ui);
            const int high = (e + 2) % 2 == 0;  // even edges rise
            drive(dqs_t[r], t, high);
            drive(dqs_c[r], t, 1 - high);
            if (e >= 0)
                drive(dq[r], t, bits[e]);
        }
        const double release = jittered(edge0 + 8 * tck);
        for (auto* legs : {&dq, &dqs_t, &dqs_c}) {
            (*legs)[r].pullup.step(release, plan.pullup_off, edge);
            (*legs)[r].pulldown.step(release, plan.pulldown_off, edge);
        }
        stimulus.bursts.push_back(burst);
    }

    // A rank's termination is off while it reads; close reads of one rank share one window.
    for (int r = 0; r < ranks; ++r) {
        double off = -1, on = -1;
        for (const auto& [from, to] : reading[r]) {
            if (off >= 0 && from <= on) {
                on = std::max(on, to);
                continue;
            }
            if (off >= 0) {
                odt[r].step(off, 0, plan.bus_edge_ps * 1e-12);
                odt[r].step(on, plan.vdd, plan.bus_edge_ps * 1e-12);
            }
            off = from;
            on = to;
        }
        if (off >= 0) {
            odt[r].step(off, 0, plan.bus_edge_ps * 1e-12);
            odt[r].step(on, plan.vdd, plan.bus_edge_ps * 1e-12);
        }
    }
    stimulus.prbs_state_end = prbs.state();
    const auto& last = schedule.back();
    stimulus.end_ps = (last.command_tck + plan.cl_tck + 1 + 8 + 4) * plan.tck_ps + plan.flyby_ps[last.rank];

    std::ostringstream out;
    out << std::setprecision(12);
    if (plan.strobe_source)
        source(out, "dqs_in", strobe, plan.source_ohm);
    for (int r = 0; r < ranks; ++r) {
        const std::string name = "dram" + std::to_string(r) + "_";
        for (const auto& [pin, leg] : {std::pair<const char*, Leg*>{"dq", &dq[r]}, {"dqst", &dqs_t[r]}, {"dqsc", &dqs_c[r]}}) {
            source(out, name + pin + "_pu", leg->pullup, plan.predriver_ohm);
            source(out, name + pin + "_pd", leg->pulldown, plan.predriver_ohm);
        }
        source(out, name + "odt", odt[r], plan.predriver_ohm);
    }

    // controller clock, rising at every whole tCK
    const double clock_edge = plan.clock_edge_ps * 1e-12;
    out << "v_clk800 clk800_src 0 pulse(0 " << plan.vdd << ' ' << -clock_edge / 2 << ' ' << clock_edge << ' ' << clock_edge << ' '
        << tck / 2 - clock_edge << ' ' << tck << ")\n";
    out << "r_clk800 clk800_src clk800 " << plan.source_ohm << '\n';

    // static codes
    level(out, "odt_en", plan.vdd, plan.source_ohm);
    level(out, "odt_one", plan.odt_one ? plan.vdd : 0, plan.source_ohm);
    level(out, "cal_en", 0, plan.source_ohm);
    level(out, "gate_train", plan.gate_train ? plan.vdd : 0, plan.source_ohm);
    const int vref = static_cast<int>(codes.number("vref_code"));
    for (int b = 5; b >= 0; --b)
        level(out, "vref_code" + std::to_string(b), bit_of(vref, b) * plan.vdd, plan.source_ohm);
    if (plan.controller_buses) {
        const int trim_rise = static_cast<int>(codes.number("trim_rise")), trim_fall = static_cast<int>(codes.number("trim_fall"));
        for (int b = 5; b >= 0; --b) {
            level(out, "trim_r" + std::to_string(b), bit_of(trim_rise, b) * plan.vdd, plan.source_ohm);
            level(out, "trim_f" + std::to_string(b), bit_of(trim_fall, b) * plan.vdd, plan.source_ohm);
        }
        Pwl frame(0);
        frame.step(plan.frame_reset_tck * tck, plan.vdd, plan.bus_edge_ps * 1e-12);
        frame.step((plan.frame_reset_tck + plan.frame_reset_width_tck) * tck, 0, plan.bus_edge_ps * 1e-12);
        source(out, "frame_rst", frame, plan.source_ohm);

        // Read placement: rd_start for one 200 MHz cycle; rd_phase and coarse held to the next read.
        // The fine, DQS and first-edge codes of a read are queued until just after its own open_late.
        const double bus_edge = plan.bus_edge_ps * 1e-12, delay = plan.bus_delay_ps * 1e-12;
        Pwl start(0);
        std::vector<Pwl> phase(2, Pwl(0)), coarse(4, Pwl(0)), gate(9, Pwl(0)), dqs(8, Pwl(0)), first(4, Pwl(0));
        for (std::size_t i = 0; i < schedule.size(); ++i) {
            const auto& read = schedule[i];
            const double launch = read.cycle_tck() * tck + delay;
            start.step(launch, plan.vdd, bus_edge);
            start.step(launch + 4 * tck, 0, bus_edge);
            for (int b = 0; b < 2; ++b)
                phase[b].step(launch, bit_of(read.phase(), b) * plan.vdd, bus_edge);
            const int coarse_code = code_of(codes, i, read.rank, "coarse");
            for (int b = 0; b < 4; ++b)
                coarse[b].step(launch, bit_of(coarse_code, b) * plan.vdd, bus_edge);
            double load = 2 * tck;
            if (i > 0 && stimulus.bursts[i - 1].open_late_ps > 0)
                load = stimulus.bursts[i - 1].open_late_ps * 1e-12 + tck;
            else if (i > 0 && plan.code_load_tck > 0)
                load = (schedule[i - 1].command_tck + plan.code_load_tck) * tck;
            else if (i > 0)
                throw std::runtime_error("read " + std::to_string(i) + ": no open_late to advance the code queue after");
            const int gate_code = code_of(codes, i, read.rank, "gate_code");
            const int dqs_code = code_of(codes, i, read.rank, "dqs_code");
            const int first_code = code_of(codes, i, read.rank, "first_code");
            for (int b = 0; b < 9; ++b)
                gate[b].step(load, bit_of(gate_code, b) * plan.vdd, bus_edge);
            for (int b = 0; b < 8; ++b)
                dqs[b].step(load, bit_of(dqs_code, b) * plan.vdd, bus_edge);
            for (int b = 0; b < 4; ++b)
                first[b].step(load, bit_of(first_code, b) * plan.vdd, bus_edge);
        }
        source(out, "rd_start", start, plan.source_ohm);
        for (int b = 1; b >= 0; --b)
            source(out, "rd_phase" + std::to_string(b), phase[b], plan.source_ohm);
        for (int b = 3; b >= 0; --b)
            source(out, "coarse" + std::to_string(b), coarse[b], plan.source_ohm);
        for (int b = 8; b >= 0; --b)
            source(out, "gcode_in" + std::to_string(b), gate[b], plan.source_ohm);
        for (int b = 7; b >= 0; --b)
            source(out, "dcode_in" + std::to_string(b), dqs[b], plan.source_ohm);
        for (int b = 3; b >= 0; --b)
            source(out, "fcode_in" + std::to_string(b), first[b], plan.source_ohm);
    }
    stimulus.spice = out.str();
    return stimulus;
}

namespace {

// A table's per-code times in seconds: one value for every code, or one a code.
std::vector<double> per_code(const Record& plan, const std::string& key)
{
    auto values = plan.numbers(key);
    const std::size_t count = plan.numbers("codes").size();
    if (values.size() == 1)
        values.assign(count, values[0]);
    if (values.size() != count)
        throw std::runtime_error(key + " needs one value or one for each code");
    for (auto& value : values)
        value *= 1e-12;
    return values;
}

}  // namespace

double table_end_ps(const Record& plan)
{
    const auto idle = per_code(plan, "idle_ps");
    double end = plan.number("start_ps") * 1e-12 + idle.back();
    for (double gap : idle)
        end += gap + plan.number("edges") * plan.number("spacing_ps") * 1e-12;
    return end * 1e12;
}

std::string table_stimulus(const Record& plan)
{
    const double start = plan.number("start_ps") * 1e-12;
    const double spacing = plan.number("spacing_ps") * 1e-12, edge = plan.number("edge_ps") * 1e-12;
    const int edges = static_cast<int>(plan.number("edges")), bits = static_cast<int>(plan.number("bits"));
    const double vdd = plan.number("vdd"), ohm = plan.number("source_ohm");
    const auto codes = plan.numbers("codes");
    if (edges < 2 || edges % 2 || bits < 1 || bits > 12)
        throw std::runtime_error("a table needs an even number of edges and 1 to 12 code bits");
    const auto idle = per_code(plan, "idle_ps"), moves = per_code(plan, "code_at_ps");
    Pwl input(0);
    std::vector<Pwl> code(bits, Pwl(0));
    double t = start;
    for (std::size_t i = 0; i < codes.size(); ++i) {
        const int word = static_cast<int>(codes[i]);
        if (word < 0 || word >= (1 << bits))
            throw std::runtime_error("code " + std::to_string(word) + " does not fit in " + std::to_string(bits) + " bits");
        if (moves[i] < 0 || moves[i] + edge >= idle[i])
            throw std::runtime_error("code " + std::to_string(word) + " must move inside its idle time");
        // The code moves late in the idle time, once the last burst has left the line.
        for (int b = 0; b < bits; ++b)
            code[b].step(t + moves[i], bit_of(word, b) * vdd, edge);
        t += idle[i];
        for (int e = 0; e < edges; ++e)
            input.step(t + e * spacing, e % 2 == 0 ? vdd : 0, edge);
        t += edges * spacing;
    }
    std::ostringstream out;
    out << std::setprecision(12);
    source(out, "in", input, ohm);
    for (int b = bits - 1; b >= 0; --b)
        source(out, "code" + std::to_string(b), code[b], ohm);
    return out.str();
}

std::string slicer_stimulus(const Record& plan)
{
    const double vdd = plan.number("vdd"), common = plan.number("common_v"), range = plan.number("range_mv") * 1e-3;
    const int steps = static_cast<int>(plan.number("steps"));
    const double edge = plan.number("edge_ps") * 1e-12, tck = plan.number("tck_ps") * 1e-12;
    std::ostringstream out;
    out << std::setprecision(12);
    for (const char* side : {"r", "f"}) {
        out << "v_inp_" << side << " inp_" << side << "_src 0 " << common << '\n';
        out << "v_inn_" << side << " inn_" << side << "_src 0 " << common << '\n';
    }
    for (int b = 5; b >= 0; --b)
        level(out, "trim" + std::to_string(b), 0, plan.number("source_ohm"));
    // one evaluation: the clock rises once from precharge, and q is read before it falls
    out << "v_clk clk_src 0 pulse(0 " << vdd << ' ' << tck / 4 << ' ' << edge << ' ' << edge << ' ' << tck / 2 << ' ' << 2 * tck << ")\n";
    out << "r_clk clk_src clk " << plan.number("source_ohm") << '\n';
    out << ".control\nset num_threads=1\n";
    for (double value : plan.numbers("codes")) {
        const int code = static_cast<int>(value);
        for (int b = 5; b >= 0; --b)
            out << "alter v_trim" << b << " dc = " << bit_of(code, b) * vdd << '\n';
        out << "let low_r = " << -range << "\nlet high_r = " << range << "\nlet low_f = " << -range << "\nlet high_f = " << range << '\n';
        out << "repeat " << steps << '\n';
        for (const char* side : {"r", "f"}) {
            out << "  let mid_" << side << " = (low_" << side << " + high_" << side << ") / 2\n";
            out << "  let plus_" << side << " = " << common << " + mid_" << side << " / 2\n";
            out << "  let minus_" << side << " = " << common << " - mid_" << side << " / 2\n";
            out << "  alter v_inp_" << side << " dc = $&plus_" << side << '\n';
            out << "  alter v_inn_" << side << " dc = $&minus_" << side << '\n';
        }
        out << "  tran " << edge / 5 << ' ' << tck * 0.7 << '\n';
        for (const char* side : {"r", "f"}) {
            const std::string q = side[0] == 'r' ? "q_rise" : "q_fall";
            out << "  let last = length(v(" << q << ")) - 1\n";
            out << "  let decision = v(" << q << ")[last]\n";
            out << "  if decision > " << vdd / 2 << "\n    let high_" << side << " = mid_" << side << "\n  else\n    let low_" << side
                << " = mid_" << side << "\n  end\n";
        }
        out << "  destroy all\nend\n";
        out << "let trip_r = (low_r + high_r) / 2 * 1000\nlet trip_f = (low_f + high_f) / 2 * 1000\n";
        out << "echo trip_rise " << code << " $&trip_r\necho trip_fall " << code << " $&trip_f\n";
    }
    out << "rusage all\n.endc\n";
    return out.str();
}

std::string vref_stimulus(const Record& plan)
{
    const double vdd = plan.number("vdd"), vddq = plan.number("vddq"), ohm = plan.number("source_ohm");
    std::ostringstream out;
    out << std::setprecision(12);
    for (int b = 5; b >= 0; --b)
        level(out, "vref_code" + std::to_string(b), 0, ohm);
    out << ".control\nset num_threads=1\n";
    for (int code = 0; code < 64; ++code) {
        for (int b = 5; b >= 0; --b)
            out << "alter v_vref_code" << b << " dc = " << bit_of(code, b) * vdd << '\n';
        out << "op\nlet ratio = v(vref) / " << vddq << "\necho vref_ratio " << code << " $&ratio\n";
    }
    out << "rusage all\n.endc\n";
    return out.str();
}

Record Stimulus::record() const
{
    Record out;
    out.set("bursts", static_cast<double>(bursts.size()));
    out.set("end_ps", end_ps);
    out.set("prbs_state_end", static_cast<double>(prbs_state_end));
    out.set("tck_ps", plan.tck_ps);
    out.set("cl_tck", plan.cl_tck);
    out.set("gap_tck", plan.gap_tck);
    out.set("vdd", plan.vdd);
    out.set("vddq", plan.vddq);
    for (std::size_t i = 0; i < bursts.size(); ++i) {
        const std::string prefix = "burst" + std::to_string(i) + "_";
        const auto& burst = bursts[i];
        out.set(prefix + "rank", burst.rank);
        out.set(prefix + "command_ps", burst.command_ps);
        out.set(prefix + "edge0_ps", burst.edge0_ps);
        if (burst.open_late_ps != 0)
            out.set(prefix + "open_late_ps", burst.open_late_ps);
        out.set(prefix + "bits", std::vector<double>(burst.bits.begin(), burst.bits.end()));
        for (const auto& [name, value] : burst.codes)
            out.set(prefix + name, value);
    }
    return out;
}

}  // namespace taprill
