#include "taprill/link.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace taprill {

namespace {

constexpr double bus_delay_ps = 150;   // logic clock to output
constexpr double word_delay_ps = 50;   // slicer clock to the word register

// demux4 word clock
// The word leaves the register after the rising wclk and the logic takes it on the falling one.
// Both figures are the worst of the demux4 design deck run at tt, slow and fast on 2026-12-21.
constexpr double wclk_to_q_ps = 345;    // slowest wclk to q, slow run (344.5 ps)
constexpr double wclk_width_ps = 988;   // narrowest wclk pulse, fast run (988.6 ps)

PulseResponse pulse_from(const Record& record, const std::string& prefix, double step)
{
    PulseResponse pulse;
    pulse.start_ps = record.number(prefix + "_start_ps");
    pulse.step_ps = step;
    pulse.mv = record.numbers(prefix + "_mv");
    if (pulse.mv.size() < 2)
        throw std::runtime_error(record.origin() + ": " + prefix + "_mv needs two or more taps");
    return pulse;
}

RankArrival shifted(const RankArrival& base, double by)
{
    RankArrival out = base;
    out.preamble_idle_ps += by;
    out.preamble_alt_ps += by;
    for (auto& t : out.edge_ps)
        t += by;
    for (auto& t : out.centre_ps)
        t += by;
    return out;
}

}  // namespace

const char* const pulse_keys_help =
    "pulse_step_ps, cl_tck, pulse_vref_v, ctle_gain, rank0_dram_edge0_ps, rank1_dram_edge0_ps, "
    "pulse_<channel>_one_mv and pulse_<channel>_<stub>_start_ps and _mv for channel one_dimm (stub near) "
    "and two_dimm (stubs near and far); ctle_noise_mv is optional";

bool LaneOutputs::operator==(const LaneOutputs& other) const
{
    return gate_sample == other.gate_sample && missing == other.missing && rise_wclk == other.rise_wclk && rise_word == other.rise_word
           && rise_first == other.rise_first && fall_wclk == other.fall_wclk && fall_word == other.fall_word && fall_first == other.fall_first;
}

double PulseResponse::at(double after_ps) const
{
    const double x = (after_ps - start_ps) / step_ps;
    if (x <= 0 || x >= static_cast<double>(mv.size() - 1))
        return 0;
    const auto i = static_cast<std::size_t>(x);
    const double share = x - i;
    return mv[i] + share * (mv[i + 1] - mv[i]);
}

LinkParameters LinkParameters::from(const Record& record)
{
    LinkParameters out;
    out.measured = Characterisation::from(record);
    if (out.measured.ranks.size() < 2)
        throw std::runtime_error(record.origin() + ": the model needs rank 0 (near slot) and rank 1 (far slot)");
    out.ui_ps = out.measured.tck_ps / 2;
    if (!record.has("pulse_step_ps"))
        throw std::runtime_error(record.origin() + ": no pulse responses; the model needs " + pulse_keys_help);
    const double step = record.number("pulse_step_ps");
    out.cl_tck = static_cast<int>(std::lround(record.number("cl_tck")));
    out.dram_edge0_ps = {record.number("rank0_dram_edge0_ps"), record.number("rank1_dram_edge0_ps")};
    out.pulse_vref_v = record.number("pulse_vref_v");
    out.ctle_gain = record.number("ctle_gain");
    out.two_dimm.one_mv = record.number("pulse_two_dimm_one_mv");
    out.two_dimm.near = pulse_from(record, "pulse_two_dimm_near", step);
    out.two_dimm.far = pulse_from(record, "pulse_two_dimm_far", step);
    out.one_dimm.one_mv = record.number("pulse_one_dimm_one_mv");
    out.one_dimm.near = pulse_from(record, "pulse_one_dimm_near", step);
    out.one_dimm.far = out.one_dimm.near;
    if (record.has("pulse_one_dimm_vref_v"))
        out.one_dimm.one_mv -= out.ctle_gain * (out.pulse_vref_v - record.number("pulse_one_dimm_vref_v")) * 1e3;
    if (record.has("ctle_noise_mv")) {
        out.noise_mv = record.number("ctle_noise_mv");
    } else {
        // integrated output noise of a CTLE of this kind, a few kohm loads over a few GHz
        out.noise_mv = 1.5;
        out.noise_assumed = true;
        out.notes.push_back("ctle_noise_mv absent: 1.5 mV rms assumed at the slicer input");
    }
    if (record.has("jitter_ps"))
        out.jitter_ps = record.number("jitter_ps");
    if (record.has("strobe_switch_ps"))
        out.switch_ps = record.number("strobe_switch_ps");
    out.one_dimm_assumed = true;
    out.notes.push_back("one-DIMM strobe arrival taken from the near rank of the two-DIMM run");
    if (!(out.noise_mv >= 0) || !(out.jitter_ps >= 0) || !(out.ctle_gain > 0))
        throw std::runtime_error(record.origin() + ": noise, jitter and CTLE gain must be positive");
    return out;
}

std::vector<ModeCase> mode_table(double spread_ps)
{
    const double s = spread_ps;
    return {
        {"1D1R", 0, true, {{0, 0}}, 0, 0},
        {"1D2R", 1, true, {{0, 0}, {0, s}}, 0, 1},
        {"2D1R1R", 2, false, {{0, 0}, {1, s}}, 0, 1},
        {"2D1R2R", 3, false, {{0, 0}, {1, s * 2 / 3}, {1, s}}, 0, 2},
        {"2D2R1R", 4, false, {{0, 0}, {0, s / 3}, {1, s}}, 0, 2},
        {"2D2R2R", 5, false, {{0, 0}, {0, s / 3}, {1, s * 2 / 3}, {1, s}}, 0, 3},
    };
}

const ModeCase& mode_case(const std::vector<ModeCase>& table, const std::string& name)
{
    for (const auto& mode : table)
        if (mode.name == name)
            return mode;
    throw std::runtime_error("no mode " + name);
}

std::vector<LaneRank> lane_ranks(const LinkParameters& parameters, const ModeCase& mode, const LaneFaults& faults)
{
    const auto& measured = parameters.measured;
    const auto& channel = mode.one_dimm ? parameters.one_dimm : parameters.two_dimm;
    const double far_delay = measured.ranks[1].edge_ps[0] - measured.ranks[0].edge_ps[0];
    std::vector<LaneRank> ranks;
    for (const auto& place : mode.ranks) {
        const double base = place.stub == 0 ? 0 : far_delay;
        const double shift = place.delay_ps - base + faults.arrival_shift_ps;
        LaneRank rank;
        rank.arrival = shifted(measured.ranks[place.stub], shift);
        rank.dram_edge0_ps = parameters.dram_edge0_ps[place.stub] + shift;
        rank.pulse = place.stub == 0 ? &channel.near : &channel.far;
        ranks.push_back(rank);
    }
    return ranks;
}

Characterisation mode_characterisation(const LinkParameters& parameters, const ModeCase& mode, const LaneFaults& faults)
{
    Characterisation out = parameters.measured;
    out.ranks.clear();
    for (const auto& rank : lane_ranks(parameters, mode, faults))
        out.ranks.push_back(rank.arrival);
    return out;
}

Lane::Lane(const LinkParameters& parameters, const ModeCase& mode, const LaneFaults& faults, unsigned seed)
    : parameters_(parameters), mode_(mode), faults_(faults), random_(seed)
{
    const auto& measured = parameters_.measured;
    tck_ = measured.tck_ps;
    ui_ = tck_ / 2;
    channel_ = mode.one_dimm ? &parameters_.one_dimm : &parameters_.two_dimm;
    ranks_ = lane_ranks(parameters_, mode_, faults_);
    taken_.resize(ranks_.size());
    trip_[0] = measured.trip_rise_mv;
    trip_[1] = measured.trip_fall_mv;
    for (auto& trip : trip_[0])
        trip += faults.trip_rise_shift_mv;
    for (auto& trip : trip_[1])
        trip += faults.trip_fall_shift_mv;
    history_.push_back({-1e300, LogicOutputs{}});
}

const LogicOutputs& Lane::bus_at(double time) const
{
    for (auto it = history_.rbegin(); it != history_.rend(); ++it)
        if (it->time + bus_delay_ps <= time)
            return it->out;
    return history_.front().out;
}

void Lane::push(double time, Kind kind, long id, int side)
{
    events_.push({time, order_++, kind, id, side});
}

Lane::Burst* Lane::burst_of(long read)
{
    for (auto it = bursts_.rbegin(); it != bursts_.rend(); ++it)
        if (it->read == read)
            return &*it;
    return nullptr;
}

const Lane::Read* Lane::read_of(long read) const
{
    for (const auto& pending : reads_pending_)
        if (pending.index == read)
            return &pending;
    return nullptr;
}

void Lane::drive(double time, const LogicOutputs& outputs)
{
    history_.push_back({time, outputs});
    while (history_.size() > 96)
        history_.pop_front();

    if (outputs.frame_rst)
        push(time + bus_delay_ps, Kind::frame);

    // clk800 into the strobe path while cal_en is on
    if (outputs.cal_en)
        for (int k = 0; k < 4; ++k) {
            push(time + bus_delay_ps + k * tck_, Kind::calibration, 0, 1);
            push(time + bus_delay_ps + k * tck_ + ui_, Kind::calibration, 0, 0);
        }

    if (!outputs.rd_start)
        return;
    if (outputs.rd_rank >= static_cast<int>(ranks_.size()))
        throw std::runtime_error("a read of rank " + std::to_string(outputs.rd_rank) + " in mode " + mode_.name);

    Read read;
    read.index = reads_++;
    read.rank = outputs.rd_rank;
    read.command = time + outputs.rd_phase * tck_;
    read.coarse = outputs.coarse;
    reads_pending_.push_back(read);
    push(read.command + (parameters_.measured.gate_n0 + read.coarse) * tck_, Kind::gate_code_load, read.index);

    // DRAM: the next 16 bits of the shared PRBS7, preamble after idle or after a burst
    const auto& rank = ranks_[read.rank];
    Burst burst;
    burst.read = read.index;
    burst.rank = read.rank;
    burst.command = read.command;
    burst.dram_edge0 = read.command + rank.dram_edge0_ps;
    for (auto& bit : burst.bits) {
        bit = ((prbs_ >> 6) ^ (prbs_ >> 5)) & 1;
        prbs_ = static_cast<std::uint8_t>(((prbs_ << 1) | bit) & 0x7f);
    }
    double preamble = rank.arrival.preamble_idle_ps;
    if (!bursts_.empty() && read.command + rank.arrival.preamble_alt_ps - bursts_.back().edges[17] < 2 * tck_)
        preamble = rank.arrival.preamble_alt_ps;
    burst.edges[0] = read.command + preamble;
    burst.edges[1] = read.command + rank.arrival.edge_ps[0] - ui_;
    for (int k = 0; k < 16; ++k)
        burst.edges[k + 2] = read.command + rank.arrival.edge_ps[k];
    const bool cut = read.index == faults_.drop_strobe_read;
    burst.strobe = !cut || faults_.drop_strobe_edges > 0;
    burst.strobe_edges = cut ? faults_.drop_strobe_edges : 18;
    bursts_.push_back(burst);
    issued_.push_back({read.rank, read.command, burst.bits, !cut});
    for (int e = 0; e < (cut ? faults_.drop_strobe_edges : 18); ++e)
        push(burst.edges[e], Kind::gate_edge, read.index, e);
}

void Lane::forget_issued(std::size_t count)
{
    count = std::min(count, issued_.size());
    issued_.erase(issued_.begin(), issued_.begin() + static_cast<long>(count));
}

void Lane::advance(double time, const std::function<void(double, const LaneOutputs&)>& changed)
{
    while (!events_.empty() && events_.top().time <= time) {
        const Event event = events_.top();
        events_.pop();
        now_ = event.time;
        const LaneOutputs before = out_;
        handle(event);
        if (out_ != before)
            changed(now_, out_);
    }
    now_ = time;
    prune(time);
}

void Lane::prune(double time)
{
    const double keep = 48 * tck_;
    while (bursts_.size() > 2 && bursts_.front().edges[17] < time - keep)
        bursts_.pop_front();
    while (!reads_pending_.empty() && reads_pending_.front().command < time - keep)
        reads_pending_.pop_front();
    while (!line_.empty() && line_.front().done) {
        line_.pop_front();
        ++line_base_;
    }
    for (int side = 0; side < 2; ++side)
        while (words_[side].size() > 4) {
            words_[side].pop_front();
            ++word_base_[side];
        }
}

void Lane::handle(const Event& event)
{
    switch (event.kind) {
    case Kind::gate_code_load: {
        auto* read = const_cast<Read*>(read_of(event.id));
        if (!read)
            throw std::logic_error("a read left the lane before its gate code was taken");
        const auto& measured = parameters_.measured;
        const int code = bus_at(event.time).gate_code;
        read->gate_code = code;
        read->open_late = read->command + (1 + measured.gate_n0 + read->coarse) * tck_ + measured.gate_td_ps + measured.gate_fine.at(code);
        push(read->open_late, Kind::open_late, read->index);
        break;
    }
    case Kind::open_late: {
        auto* read = const_cast<Read*>(read_of(event.id));
        if (!read)
            throw std::logic_error("a read left the lane before its open_late");
        open_late(*read);
        break;
    }
    case Kind::gate_edge: {
        const auto* burst = burst_of(event.id);
        if (burst)
            gate_edge(*burst, event.side);
        break;
    }
    case Kind::line_exit:
        line_exit(event.id);
        break;
    case Kind::calibration:
        enter_line(event.time, event.side == 1, true, -1, -1);
        break;
    case Kind::frame:
        frame_reset();
        break;
    case Kind::word: {
        const long index = event.id - word_base_[event.side];
        if (index < 0 || index >= static_cast<long>(words_[event.side].size()))
            break;
        const Word& word = words_[event.side][index].second;
        (event.side == 0 ? out_.rise_word : out_.fall_word) = word.bits;
        (event.side == 0 ? out_.rise_first : out_.fall_first) = word.first;
        break;
    }
    case Kind::wclk_rise:
        (event.side == 0 ? out_.rise_wclk : out_.fall_wclk) = true;
        break;
    case Kind::wclk_fall:
        (event.side == 0 ? out_.rise_wclk : out_.fall_wclk) = false;
        break;
    }
}

bool Lane::strobe_high(double time) const
{
    for (const auto& burst : bursts_) {
        if (!burst.strobe || time < burst.edges[0] || time >= burst.edges[17])
            continue;
        // a strobe cut after a rising edge falls back to idle where its next edge would be
        for (int e = 0; e < burst.strobe_edges; e += 2)
            if (time >= burst.edges[e] && time < burst.edges[e + 1])
                return true;
    }
    return false;
}

void Lane::open_late(Read& read)
{
    const double t = read.open_late;
    const auto& bus = bus_at(t);
    out_.gate_sample = strobe_high(t);
    read.dqs_code = bus.dqs_code;
    read.first_code = bus.first_code;
    switch_code(t, bus.dqs_code);
    line_first_code_ = bus.first_code;
    taken_[read.rank] = {read.coarse, read.gate_code, read.dqs_code, read.first_code, t - read.command};

    // A latch still open here has not seen its 9th falling edge: close it and flag.
    if (latch_open_ || t < latch_closed_at_) {
        latch_open_ = false;
        latch_closed_at_ = -1e300;
        if (!missing_)
            ++missing_events_;
        missing_ = true;
        out_.missing = true;
        return;
    }
    if (missing_ || bus.gate_train || bus.frame_rst)
        return;
    latch_open_ = true;
    latch_enable_ = t + parameters_.measured.gate_open_ps;
    falls_passed_ = 0;
    edges_passed_ = 0;
}

void Lane::gate_edge(const Burst& burst, int edge)
{
    const double t = burst.edges[edge];
    if (!latch_open_ || t < latch_enable_)
        return;
    // clk800 takes the place of DQS while cal_en is on, and its falling edges close the latch
    if (bus_at(t).cal_en) {
        latch_open_ = false;
        latch_closed_at_ = t;
        return;
    }
    const bool rising = edge % 2 == 0;
    if (edges_passed_ == 0 && !rising) {
        // opened while the strobe was high: the enable itself makes the first rising edge
        enter_line(latch_enable_, true, false, -1, -1);
        ++edges_passed_;
    }
    enter_line(t, rising, false, burst.read, edge);
    ++edges_passed_;
    if (!rising && ++falls_passed_ == 9) {
        latch_open_ = false;
        latch_closed_at_ = t + parameters_.measured.gate_close_ps;
    }
}

double Lane::line_delay(const StrobeEdge& edge, int code) const
{
    const auto& measured = parameters_.measured;
    double delay = 0;
    if (edge.first)
        delay = measured.strobe_first.at(code) + measured.first_trim_ps.at(edge.first_code);
    else
        delay = (edge.rising ? measured.strobe_rise : measured.strobe_fall).at(code);
    return delay + faults_.strobe_shift_ps;
}

void Lane::enter_line(double time, bool rising, bool calibration, long burst_read, int gated_index)
{
    StrobeEdge edge;
    edge.enter = time;
    edge.rising = rising;
    edge.calibration = calibration;
    edge.first = !calibration && rising && edges_passed_ == 0;
    edge.first_code = line_first_code_;
    edge.burst_read = burst_read;
    edge.gated_index = gated_index;
    edge.delay = line_delay(edge, line_code_);
    line_.push_back(edge);
    push(time + edge.delay, Kind::line_exit, line_base_ + static_cast<long>(line_.size()) - 1);
}

void Lane::switch_code(double time, int code)
{
    if (code == line_code_)
        return;
    // Edges in flight finish their remaining share of the line at the new code, and move by
    // switch_ps besides: the stages' loads do not change together (a carry from 127 to 128
    // moved edges by -30 to -42 ps in a stand-in line).
    for (std::size_t i = 0; i < line_.size(); ++i) {
        auto& edge = line_[i];
        if (edge.done || time < edge.enter || time >= edge.enter + edge.delay)
            continue;
        const double done = (time - edge.enter) / edge.delay;
        edge.delay = (time - edge.enter) + (1 - done) * line_delay(edge, code) + parameters_.switch_ps;
        if (!edge.calibration && edge.gated_index >= 0 && edge.gated_index < 16)
            ++switch_hits_;
        push(edge.enter + edge.delay, Kind::line_exit, line_base_ + static_cast<long>(i));
    }
    line_code_ = code;
}

void Lane::line_exit(long id)
{
    const long index = id - line_base_;
    if (index < 0 || index >= static_cast<long>(line_.size()))
        return;
    auto& edge = line_[index];
    // an exit planned before a code change is stale
    if (edge.done || std::fabs(edge.enter + edge.delay - now_) > 1e-6)
        return;
    const StrobeEdge copy = edge;
    edge.done = true;
    slicer_edge(copy.enter + copy.delay, copy.rising, copy.calibration, copy.burst_read, copy.gated_index);
}

double Lane::threshold_mv(int slicer, int trim) const
{
    return trip_[slicer].at(static_cast<std::size_t>(trim & 63));
}

double Lane::slicer_mv(double time, int vref_code) const
{
    const auto& measured = parameters_.measured;
    double v = channel_->one_mv;
    for (const auto& burst : bursts_) {
        const auto& pulse = *ranks_[burst.rank].pulse;
        const double after0 = time - burst.dram_edge0;
        if (after0 < pulse.start_ps || after0 > pulse.start_ps + pulse.span_ps() + 16 * ui_)
            continue;
        for (int k = 0; k < 16; ++k)
            if (!burst.bits[k])
                v -= pulse.at(after0 - k * ui_);
    }
    const double vref = measured.vref_ratio.at(static_cast<std::size_t>(vref_code & 63)) * measured.vddq + faults_.vref_error_mv * 1e-3;
    return v - parameters_.ctle_gain * (vref - parameters_.pulse_vref_v) * 1e3;
}

void Lane::slicer_edge(double time, bool rising, bool calibration, long burst_read, int gated_index)
{
    const int side = rising ? 0 : 1;
    const double sampled = time + parameters_.jitter_ps * normal_(random_);
    const auto& bus = bus_at(sampled);
    const double v = (calibration ? 0.0 : slicer_mv(sampled, bus.vref_code)) + parameters_.noise_mv * normal_(random_);
    const int decision = v > threshold_mv(side, side == 0 ? bus.trim_rise : bus.trim_fall) ? 1 : 0;

    if (recording_ && !calibration && burst_read >= 0 && gated_index >= 0 && gated_index < 16 && recorded_ < sample_limit_)
        if (const auto* burst = burst_of(burst_read))
            add_bathtub(time, burst->rank, burst->bits[gated_index], side, bus);

    // demux: capture the previous edge's decision, then count the edge
    Demux& demux = demux_[side];
    if (demux.pending >= 0) {
        std::rotate(demux.shift.begin(), demux.shift.begin() + 1, demux.shift.end());
        demux.shift[3] = demux.pending;
    }
    demux.pending = decision;
    demux.state = (demux.state + 1) % 9;
    if (demux.state == 5 || demux.state == 0) {
        Word word;
        for (int i = 0; i < 4; ++i)
            word.bits |= demux.shift[i] << i;
        word.first = demux.state == 5;
        words_[side].push_back({time, word});
        const long id = word_base_[side] + static_cast<long>(words_[side].size()) - 1;
        const double wclk_rise = time + word_delay_ps + 0.25 * tck_;
        push(wclk_rise, Kind::wclk_rise, id, side);
        push(wclk_rise + wclk_to_q_ps, Kind::word, id, side);
        push(wclk_rise + wclk_width_ps, Kind::wclk_fall, id, side);
    }
}

void Lane::add_bathtub(double time, int rank, int bit, int slicer, const LogicOutputs& bus)
{
    if (error_sum_.empty()) {
        error_sum_.assign(ranks_.size(), std::vector<double>(bathtub_steps, 0.0));
        error_count_.assign(ranks_.size(), 0);
    }
    const double threshold = threshold_mv(slicer, slicer == 0 ? bus.trim_rise : bus.trim_fall);
    const double step = ui_ / (bathtub_steps - 1);
    for (int i = 0; i < bathtub_steps; ++i) {
        const double t = time + (i - (bathtub_steps - 1) / 2) * step;
        const double margin = (slicer_mv(t, bus.vref_code) - threshold) * (bit ? 1 : -1);
        const double slope = (slicer_mv(t + 2, bus.vref_code) - slicer_mv(t - 2, bus.vref_code)) / 4;
        const double sigma = std::hypot(parameters_.noise_mv, slope * parameters_.jitter_ps);
        error_sum_[rank][i] += sigma > 0 ? 0.5 * std::erfc(margin / (sigma * std::sqrt(2.0))) : (margin > 0 ? 0.0 : 1.0);
    }
    ++error_count_[rank];
    ++recorded_;
}

std::vector<std::vector<double>> Lane::bathtub() const
{
    std::vector<std::vector<double>> out;
    for (std::size_t r = 0; r < error_sum_.size(); ++r) {
        out.push_back(error_sum_[r]);
        for (auto& value : out.back())
            value = error_count_[r] > 0 ? value / error_count_[r] : 1.0;
    }
    return out;
}

void Lane::frame_reset()
{
    latch_open_ = false;
    latch_closed_at_ = -1e300;
    missing_ = false;
    out_.missing = false;
    for (auto& demux : demux_)
        demux = Demux{};
}

}  // namespace taprill
