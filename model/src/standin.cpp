#include "taprill/standin.hpp"

#include <algorithm>
#include <cmath>
#include <memory>
#include <stdexcept>

#include "taprill/run.hpp"

namespace taprill {

namespace {

constexpr int reads_per_code = 2;

// frame_rst length in logic cycles, as taprill_command holds it
constexpr long frame_reset_cycles = 8;

int ranks_of(int mode)
{
    static const int count[] = {1, 2, 2, 3, 3, 4};
    return mode >= 0 && mode < 6 ? count[mode] : 0;
}

}  // namespace

StandInLogic::StandInLogic(const Characterisation& measured, int ranks_in_mode_table)
    : measured_(measured), ranks_max_(ranks_in_mode_table)
{
}

void StandInLogic::reset()
{
    const auto measured = measured_;
    const int ranks = ranks_max_;
    *this = StandInLogic(measured, ranks);
    config_ = reg::config_word(2, 8, 1);
}

void StandInLogic::lane(const LaneOutputs& inputs)
{
    // words are taken on the falling edge of their word clocks
    if (!inputs.rise_wclk && in_.rise_wclk)
        words_[0].push_back({inputs.rise_word, inputs.rise_first});
    if (!inputs.fall_wclk && in_.fall_wclk)
        words_[1].push_back({inputs.fall_word, inputs.fall_first});
    in_ = inputs;
}

StandInLogic::Request StandInLogic::request(int rank, int spacing_tck)
{
    Request r;
    r.rank = rank;
    const auto& codes = rank < static_cast<int>(reference_.ranks.size()) ? reference_.ranks[rank] : RankCodes{};
    r.coarse = codes.coarse;
    r.gate_code = codes.gate_code;
    r.dqs_code = rank < static_cast<int>(dqs_code_.size()) ? dqs_code_[rank] : codes.dqs_code;
    r.first_code = codes.first_code;
    r.spacing_tck = spacing_tck;
    return r;
}

void StandInLogic::batch(std::vector<Request> requests, Done done)
{
    results_.assign(requests.size(), Result{});
    expecting_ = 0;
    for (auto& r : requests)
        queue_.push_back(r);
    done_ = std::move(done);
    deadline_ = cycle_ + 40 + static_cast<long>(requests.size()) * 12;
}

void StandInLogic::issue()
{
    // codes on the buses: the oldest read not yet past its open_late, else the next to issue
    while (!flight_.empty() && flight_.front().release_tck <= 4 * cycle_)
        flight_.pop_front();
    const Request* shown = !flight_.empty() ? &flight_.front().request : !queue_.empty() ? &queue_.front() : nullptr;
    if (shown) {
        out_.coarse = shown->coarse;
        out_.gate_code = shown->gate_code;
        out_.dqs_code = shown->dqs_code;
        out_.first_code = shown->first_code;
    }
    if (queue_.empty() || frame_cycles_ > 0)
        return;
    const Request& next = queue_.front();
    const long earliest = std::max(4 * cycle_, last_command_tck_ + next.spacing_tck);
    if (earliest > 4 * cycle_ + 3)
        return;
    // the next read's gate code is taken n0 + coarse tCK after its command
    if (!flight_.empty() && flight_.back().release_tck + 4 > earliest + measured_.gate_n0 + next.coarse)
        return;
    Flight flight;
    flight.request = next;
    for (auto& bit : flight.request.expected) {
        bit = ((prbs_ >> 6) ^ (prbs_ >> 5)) & 1;
        prbs_ = static_cast<std::uint8_t>(((prbs_ << 1) | bit) & 0x7f);
    }
    flight.command_tck = earliest;
    const double open_late = (1 + measured_.gate_n0 + next.coarse) * measured_.tck_ps + measured_.gate_td_ps + measured_.gate_fine.at(next.gate_code);
    flight.release_tck = earliest + static_cast<long>(std::ceil(open_late / measured_.tck_ps)) + 1;
    out_.rd_start = true;
    out_.rd_phase = static_cast<int>(earliest - 4 * cycle_);
    out_.rd_rank = next.rank;
    out_.coarse = next.coarse;
    if (flight_.empty()) {
        out_.gate_code = next.gate_code;
        out_.dqs_code = next.dqs_code;
        out_.first_code = next.first_code;
    }
    last_command_tck_ = earliest;
    flight_.push_back(flight);
    queue_.pop_front();
    pending_.push_back(flight);
}

void StandInLogic::collect_words()
{
    // a burst is two rise and two fall words, paired by their first-of-burst flags
    while (words_[0].size() >= 2 && words_[1].size() >= 2) {
        if (!words_[0][0].second || words_[0][1].second || !words_[1][0].second || words_[1][1].second) {
            flags_ |= 1u << reg::first_pair;
            words_[0].pop_front();
            words_[1].pop_front();
            continue;
        }
        std::uint16_t data = 0;
        for (int half = 0; half < 2; ++half)
            for (int side = 0; side < 2; ++side)
                for (int i = 0; i < 4; ++i)
                    data |= static_cast<std::uint16_t>(((words_[side][half].first >> i) & 1) << (8 * half + 2 * i + side));
        for (int side = 0; side < 2; ++side) {
            words_[side].pop_front();
            words_[side].pop_front();
        }
        if (pending_.empty())
            continue;
        const auto flight = pending_.front();
        pending_.pop_front();
        Result result;
        result.lost = false;
        result.data = data;
        result.rank = flight.request.rank;
        for (int k = 0; k < 16; ++k) {
            const int wrong = ((data >> k) & 1) != flight.request.expected[k];
            if (k >= 2)
                result.errors += wrong;
            if (k == 0)
                result.bit0_error = wrong;
        }
        if (mission_) {
            out_.rdata = data;
            out_.rdata_valid = true;
            errors_ += result.errors + result.bit0_error + (((data >> 1) & 1) != flight.request.expected[1]);
            bits_ += 16;
            ++reads_done_;
        } else if (expecting_ < results_.size()) {
            results_[expecting_++] = result;
        }
    }
    // a read whose burst has not come long after its command is lost
    while (!pending_.empty() && pending_.front().command_tck + 64 < 4 * cycle_) {
        pending_.pop_front();
        if (mission_) {
            errors_ += 16;
            ++reads_done_;
        } else if (expecting_ < results_.size()) {
            results_[expecting_++].lost = true;
        }
    }
}

void StandInLogic::clock(const RegisterAccess& access)
{
    ++cycle_;
    out_.rd_start = false;
    out_.rdata_valid = false;
    out_.frame_rst = false;

    // register bus
    if (read_pending_) {
        read_pending_ = false;
        switch (read_address_) {
        case reg::id: out_.reg_rdata = reg::id_value; break;
        case reg::config: out_.reg_rdata = config_; break;
        case reg::status: out_.reg_rdata = step_; break;
        case reg::flags: out_.reg_rdata = flags_; break;
        case reg::mission_reads: out_.reg_rdata = mission_reads_; break;
        case reg::errors: out_.reg_rdata = errors_; break;
        case reg::bits: out_.reg_rdata = bits_; break;
        case reg::reads_done: out_.reg_rdata = reads_done_; break;
        case reg::gap: out_.reg_rdata = static_cast<std::uint32_t>(reference_.gap_tck); break;
        default: out_.reg_rdata = 0;
        }
    }
    if (access.request && !access.write) {
        read_pending_ = true;
        read_address_ = access.address;
    }
    if (access.request && access.write) {
        if (access.address == reg::config)
            config_ = access.data & 0x3ff7;
        else if (access.address == reg::mission_reads)
            mission_reads_ = access.data;
        else if (access.address == reg::control) {
            if (access.data & reg::flags_clear)
                flags_ = 0;
            if (access.data & reg::frame_reset)
                frame_cycles_ = frame_reset_cycles;
            if (access.data & reg::train)
                start_training();
            if (access.data & reg::start_mission)
                start_mission();
            if (access.data & reg::stop)
                mission_ = false, queue_.clear();
        }
    }

    if (frame_cycles_ > 0 && flight_.empty() && pending_.empty()) {
        out_.frame_rst = true;
        --frame_cycles_;
        words_[0].clear();
        words_[1].clear();
    }
    if (in_.missing && (mission_ || step_ == reg::step_mission)) {
        flags_ |= 1u << reg::missing;
        mission_ = false;
        queue_.clear();
        step_ = reg::step_done;
    }

    // offset calibration collects 16 words a slicer at each trim code
    if (out_.cal_en && cal_step_ > 0) {
        if (cal_wait_ > 0) {
            --cal_wait_;
            words_[0].clear();
            words_[1].clear();
        } else {
            for (int side = 0; side < 2; ++side)
                while (!words_[side].empty() && cal_count_[side] < 64) {
                    for (int i = 0; i < 4; ++i)
                        cal_ones_[side] += (words_[side].front().first >> i) & 1;
                    cal_count_[side] += 4;
                    words_[side].pop_front();
                }
            if (cal_count_[0] >= 64 && cal_count_[1] >= 64)
                calibrate_decide({cal_ones_[0] >= 32, cal_ones_[1] >= 32});
        }
    } else {
        collect_words();
    }
    issue();

    if (mission_ && queue_.size() < 4 && mission_left_ > 0) {
        const int gap = reference_.gap_tck;
        queue_.push_back(request(mission_rank_, ranks_ > 1 ? gap : tccd_ + 2));
        mission_rank_ = (mission_rank_ + 1) % ranks_;
        --mission_left_;
    }
    if (mission_ && mission_left_ == 0 && queue_.empty() && flight_.empty() && pending_.empty()) {
        mission_ = false;
        step_ = reg::step_done;
    }

    // a batch is complete when every read has its result
    if (done_ && queue_.empty() && flight_.empty() && pending_.empty()) {
        auto done = std::move(done_);
        done_ = nullptr;
        done(results_);
    } else if (done_ && cycle_ > deadline_ + 200) {
        fail(reg::step_timeout_flag);
    }

    out_.train_done = step_ == reg::step_done && !(flags_ & ~(1u << reg::missing));
    out_.train_fail = step_ == reg::step_failed;
}

void StandInLogic::fail(int flag)
{
    flags_ |= 1u << flag;
    step_ = reg::step_failed;
    done_ = nullptr;
    queue_.clear();
    out_.cal_en = false;
    out_.gate_train = false;
    cal_step_ = 0;
}

void StandInLogic::start_training()
{
    mode_ = config_ & 7;
    tccd_ = (config_ >> 4) & 15;
    guard_ = (config_ >> 8) & 15;
    ranks_ = ranks_of(mode_);
    if (ranks_ == 0 || ranks_ > ranks_max_)
        return fail(16);
    out_.odt_one = mode_ == 0;
    out_.vref_code = vref_code_ = mode_ == 0 ? 18 : 39;

    // gate placement, first-edge trim and gap by the reference arithmetic
    Characterisation placed = measured_;
    placed.ranks.resize(std::min<std::size_t>(placed.ranks.size(), ranks_));
    Settings settings;
    settings.tccd = tccd_;
    settings.guard = guard_;
    try {
        reference_ = reference_codes(placed, settings);
    } catch (const std::exception&) {
        return fail(reg::window);
    }
    dqs_code_.assign(ranks_, 128);
    frame_cycles_ = frame_reset_cycles;
    step_ = 1;
    calibrate(0);
}

void StandInLogic::calibrate(int step)
{
    // trim rule: decision at code 0, sign towards the side that turns it over, then
    // successive approximation keeping each bit whose decision is still the first one
    out_.cal_en = true;
    cal_step_ = step + 1;
    if (step == 0) {
        out_.trim_rise = out_.trim_fall = 0;
    } else {
        cal_bit_ = 5 - step;  // 4 .. 0
        out_.trim_rise = cal_sign_[0] * 32 + (cal_magnitude_[0] | 1 << cal_bit_);
        out_.trim_fall = cal_sign_[1] * 32 + (cal_magnitude_[1] | 1 << cal_bit_);
    }
    cal_wait_ = 8;
    cal_ones_ = {0, 0};
    cal_count_ = {0, 0};
}

void StandInLogic::calibrate_decide(const std::array<int, 2>& decisions)
{
    const int step = cal_step_ - 1;
    for (int side = 0; side < 2; ++side) {
        if (step == 0) {
            cal_d0_[side] = decisions[side];
            cal_sign_[side] = decisions[side];  // a 1 needs the threshold up, which is sign 1
            cal_magnitude_[side] = 0;
        } else if (decisions[side] == cal_d0_[side]) {
            cal_magnitude_[side] |= 1 << cal_bit_;
        }
    }
    if (step < 5)
        return calibrate(step + 1);

    out_.trim_rise = cal_sign_[0] * 32 + cal_magnitude_[0];
    out_.trim_fall = cal_sign_[1] * 32 + cal_magnitude_[1];
    out_.cal_en = false;
    cal_step_ = 0;
    frame_cycles_ = frame_reset_cycles;
    if (cal_magnitude_[0] == 31)
        flags_ |= 1u << reg::trim_rise;
    if (cal_magnitude_[1] == 31)
        flags_ |= 1u << reg::trim_fall;
    if (cal_magnitude_[0] == 31 || cal_magnitude_[1] == 31)
        return fail(cal_magnitude_[0] == 31 ? reg::trim_rise : reg::trim_fall);
    step_ = 3;
    sweep_dqs(0, false);
}

void StandInLogic::sweep_dqs(int rank, bool again)
{
    // every 4th code, same-rank reads at tccd + 2; the widest run of clean bursts, centred
    step_ = again ? 5 : 3;
    std::vector<Request> requests;
    for (int code = 0; code < 256; code += 4)
        for (int i = 0; i < reads_per_code; ++i) {
            auto r = request(rank, tccd_ + 2);
            r.dqs_code = code;
            requests.push_back(r);
        }
    batch(requests, [this, rank, again](const std::vector<Result>& results) {
        int best_start = -1, best_length = 0, start = -1;
        for (int code = 0; code <= 256; code += 4) {
            bool pass = code < 256;
            for (int i = 0; pass && i < reads_per_code; ++i) {
                const auto& result = results[(code / 4) * reads_per_code + i];
                pass = !result.lost && result.errors == 0;
            }
            if (pass && start < 0)
                start = code;
            if (!pass && start >= 0) {
                if (code - start > best_length)
                    best_length = code - start, best_start = start;
                start = -1;
            }
        }
        if (best_start < 0)
            return fail(reg::dqs_eye);
        dqs_code_[rank] = best_start + (best_length - 4) / 2;
        frame_cycles_ = frame_reset_cycles;
        if (rank + 1 < ranks_)
            return sweep_dqs(rank + 1, again);
        if (!again)
            return sweep_vref();
        step_ = reg::step_done;
        out_.vref_code = vref_code_;
    });
}

void StandInLogic::sweep_vref()
{
    // each rank at its DQS centre, every VREF code; the code with the widest worst margin
    step_ = 4;
    struct Walk {
        int code = 0;
        std::vector<std::vector<int>> pass;
    };
    auto walk = std::make_shared<Walk>();
    walk->pass.assign(ranks_, std::vector<int>(64, 0));
    auto step = std::make_shared<std::function<void()>>();
    *step = [this, walk, step]() {
        out_.vref_code = walk->code;
        std::vector<Request> requests;
        for (int rank = 0; rank < ranks_; ++rank)
            for (int i = 0; i < reads_per_code; ++i)
                requests.push_back(request(rank, ranks_ > 1 ? reference_.gap_tck + 2 : tccd_ + 2));
        batch(requests, [this, walk, step](const std::vector<Result>& results) {
            for (int rank = 0; rank < ranks_; ++rank) {
                bool pass = true;
                for (int i = 0; i < reads_per_code; ++i) {
                    const auto& result = results[rank * reads_per_code + i];
                    pass = pass && !result.lost && result.errors == 0;
                }
                walk->pass[rank][walk->code] = pass;
            }
            frame_cycles_ = frame_reset_cycles;
            if (++walk->code < 64)
                return (*step)();
            int best = -1, best_margin = -1;
            for (int code = 0; code < 64; ++code) {
                int margin = 64;
                for (int rank = 0; rank < ranks_; ++rank) {
                    int low = code, high = code;
                    if (!walk->pass[rank][code]) {
                        margin = -1;
                        break;
                    }
                    while (low > 0 && walk->pass[rank][low - 1])
                        --low;
                    while (high < 63 && walk->pass[rank][high + 1])
                        ++high;
                    margin = std::min({margin, code - low, high - code});
                }
                if (margin > best_margin)
                    best_margin = margin, best = code;
            }
            if (best < 0)
                return fail(6);
            vref_code_ = best;
            out_.vref_code = best;
            sweep_dqs(0, true);
        });
    };
    (*step)();
}

void StandInLogic::start_mission()
{
    if (step_ != reg::step_done)
        return;
    errors_ = bits_ = reads_done_ = 0;
    mission_left_ = mission_reads_;
    mission_rank_ = 0;
    mission_ = true;
    step_ = reg::step_mission;
    frame_cycles_ = frame_reset_cycles;
    flags_ &= ~(1u << reg::missing);
}

}  // namespace taprill
