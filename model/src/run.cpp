#include "taprill/run.hpp"

#include <algorithm>

#include <cmath>
#include <ctime>
#include <stdexcept>

#include "taprill/figures.hpp"

namespace taprill {

namespace reg {

std::uint32_t config_word(int mode, int tccd, int guard, int guard_raises)
{
    return static_cast<std::uint32_t>((mode & 7) | (tccd & 15) << 4 | (guard & 15) << 8 | (guard_raises & 3) << 12);
}

std::string flag_names(std::uint32_t flags)
{
    static const char* const names[] = {"trim_rise", "trim_fall", "gate_edge", "gate_isolated", "cpt", "dqs_eye",
                                        "vref", "first_edge", "middle_rank", "window", "verify", "step_timeout",
                                        "read_timeout", "missing", "first_pair", "coarse_range", "config"};
    std::string text;
    for (int bit = 0; bit < 17; ++bit)
        if (flags >> bit & 1)
            text += (text.empty() ? "" : ",") + std::string(names[bit]);
    return text.empty() ? "none" : text;
}

}  // namespace reg

LinkRun::LinkRun(Logic& logic, const LinkParameters& parameters, const ModeCase& mode, const LaneFaults& faults, unsigned seed)
    : logic_(logic), mode_(mode), lane_(parameters, mode, faults, seed), tck_(parameters.measured.tck_ps),
      last_command_(mode.ranks.size(), -1e300)
{
}

double LinkRun::time_ps() const
{
    return cycles_ * 4 * tck_;
}

void LinkRun::reset()
{
    logic_.reset();
    logic_.lane(lane_.outputs());
}

void LinkRun::cycle(const RegisterAccess& access)
{
    // lane events up to this clock edge, each one applied to the logic as it happens
    const double edge = (cycles_ + 1) * 4 * tck_;
    lane_.advance(edge, [&](double, const LaneOutputs& inputs) { logic_.lane(inputs); });
    logic_.clock(access);
    ++cycles_;
    const auto& out = logic_.outputs();
    lane_.drive(edge, out);

    if (out.cal_en)
        ++cal_cycles_;
    if (checking_ && out.odt_one != (mode_.mode == 0))
        ++odt_faults_;
    if (out.rd_start) {
        const double command = edge + out.rd_phase * tck_;
        if (checking_) {
            ++check_.reads;
            const int spacing = static_cast<int>(std::lround((command - last_any_) / tck_));
            if (last_rank_ >= 0 && last_rank_ != out.rd_rank) {
                check_.min_gap_tck = std::min(check_.min_gap_tck, spacing);
                check_.max_gap_tck = std::max(check_.max_gap_tck, spacing);
            }
            if (out.rd_rank < static_cast<int>(last_command_.size()) && last_command_[out.rd_rank] > -1e299)
                check_.min_same_tck = std::min(check_.min_same_tck, static_cast<int>(std::lround((command - last_command_[out.rd_rank]) / tck_)));
        }
        last_rank_ = out.rd_rank;
        last_any_ = command;
        if (out.rd_rank < static_cast<int>(last_command_.size()))
            last_command_[out.rd_rank] = command;
    }

    // bursts against the reads issued, in order
    if (checking_ && out.rdata_valid) {
        const auto& issued = lane_.issued();
        if (expected_ < issued.size()) {
            const auto& sent = issued[expected_++];
            for (int k = 0; k < 16; ++k)
                check_.errors += ((out.rdata >> k) & 1) != sent.bits[k];
            (sent.bits[0] ? check_.bit0_ones : check_.bit0_zeros) += 1;
            check_.bit0_errors += (out.rdata & 1) != sent.bits[0];
            check_.bits += 16;
            ++check_.received;
        } else {
            check_.errors += 16;  // a burst that no read asked for
        }
    }
    if (!checking_ && lane_.issued().size() > 64)
        lane_.forget_issued(lane_.issued().size() - 64);
    if (checking_ && expected_ > 256) {
        lane_.forget_issued(expected_ - 64);
        expected_ = 64;
    }
}

void LinkRun::cycles(long count)
{
    for (long i = 0; i < count; ++i)
        cycle();
}

void LinkRun::write(int address, std::uint32_t data)
{
    cycle({true, true, address, data});
}

std::uint32_t LinkRun::read(int address)
{
    cycle({true, false, address, 0});
    cycle();
    return logic_.outputs().reg_rdata;
}

bool LinkRun::wait(const std::function<bool()>& done, long limit)
{
    for (long i = 0; i < limit; ++i) {
        if (done())
            return true;
        cycle();
    }
    return done();
}

void LinkRun::start_check()
{
    checking_ = true;
    check_ = MissionCheck{};
    lane_.clear_counts();
    lane_.forget_issued(lane_.issued().size());
    expected_ = 0;
    last_rank_ = -1;
}

double table_cpt(const Characterisation& measured)
{
    const auto& fine = measured.gate_fine;
    return measured.tck_ps * (fine.codes.back() - fine.codes.front()) / (fine.last() - fine.first());
}

CaseResult run_case(const LogicFactory& factory, const LinkParameters& parameters, const ModeCase& mode, const CaseOptions& options)
{
    const std::clock_t started = std::clock();
    CaseResult result;
    result.name = mode.name;
    auto logic = factory(mode, options.faults);
    LinkRun run(*logic, parameters, mode, options.faults, options.seed);
    run.reset();
    run.cycles(4);

    // training
    run.write(reg::config, reg::config_word(mode.mode, options.tccd, options.guard));
    run.write(reg::control, reg::flags_clear);
    const long begin = run.cycle_count();
    run.write(reg::control, reg::train);
    run.wait([&] { return run.outputs().train_done || run.outputs().train_fail; }, options.train_limit_cycles);
    result.train_us = (run.cycle_count() - begin) * 4 * parameters.measured.tck_ps * 1e-6;
    result.trained = run.outputs().train_done;
    result.failed = run.outputs().train_fail;
    result.flags = run.read(reg::flags);
    result.status = run.read(reg::status);
    const auto& out = run.outputs();
    result.vref_code = out.vref_code;
    result.trim_rise = out.trim_rise;
    result.trim_fall = out.trim_fall;
    const std::uint32_t cpt = run.read(reg::cpt) & 0x3ff;
    result.cpt = cpt ? cpt : table_cpt(parameters.measured);
    if (!result.trained) {
        result.cpu_s = static_cast<double>(std::clock() - started) / CLOCKS_PER_SEC;
        return result;
    }

    // mission: alternating reads, every burst compared by the bench and by the logic
    // two ranks alternate, three or four take turns
    const long reads = (options.bits + 15) / 16;
    const int ranks = static_cast<int>(mode.ranks.size());
    run.write(reg::mission, ranks > 2 ? 1u << 4 : static_cast<std::uint32_t>(ranks - 1) << 2);
    run.write(reg::mission_reads, static_cast<std::uint32_t>(reads));
    run.lane().record(options.bathtub_bits > 0, options.bathtub_bits);
    run.start_check();
    run.write(reg::control, reg::start_mission);
    run.cycles(4);
    result.mission_ended = run.wait([&] { return (run.read(reg::status) & 15) != reg::step_mission; }, reads * 12 + 4000);
    run.cycles(64);
    result.check = run.check();
    result.errors = result.check.errors + 16 * std::max(0L, result.check.reads - result.check.received);
    result.logic_errors = run.read(reg::errors);
    result.logic_bits = run.read(reg::bits);
    result.flags |= run.read(reg::flags);
    result.gap_tck = mode.ranks.size() > 1 ? result.check.max_gap_tck : options.tccd + 2;
    result.taken = run.lane().taken();
    result.margin_ui = bathtub_width_ui(run.lane().bathtub());
    result.missing_events = run.lane().missing_events();
    result.switch_hits = run.lane().switch_hits();
    result.odt_faults = run.odt_faults();
    result.cpu_s = static_cast<double>(std::clock() - started) / CLOCKS_PER_SEC;
    return result;
}

}  // namespace taprill
