// A C++ stand-in for taprill_top, used while the RTL is not built.
#pragma once

#include <array>
#include <cstdint>
#include <deque>
#include <functional>
#include <vector>

#include "taprill/link.hpp"
#include "taprill/reference.hpp"

namespace taprill {

// Same ports and registers as taprill_top. It trims the slicers by the trim rule and sweeps the
// DQS and VREF codes through the lane, as the logic does, but places the gates, the first-edge
// trim and the gap from the reference routine on the characterisation it is given.
class StandInLogic : public Logic {
public:
    explicit StandInLogic(const Characterisation& measured, int ranks_in_mode_table = 4);

    std::string name() const override { return "stand-in"; }
    void reset() override;
    void lane(const LaneOutputs& inputs) override;
    void clock(const RegisterAccess& access) override;
    const LogicOutputs& outputs() const override { return out_; }

private:
    struct Request {
        int rank = 0;
        int coarse = 0, gate_code = 0, dqs_code = 0, first_code = 0;
        int spacing_tck = 10;
        std::array<int, 16> expected{};
    };
    struct Flight {
        Request request;
        long command_tck = 0;
        long release_tck = 0;
    };
    struct Result {
        bool lost = true;
        int errors = 0;          // bits 2..15
        int bit0_error = 0;
        std::uint16_t data = 0;
        int rank = 0;
    };
    using Done = std::function<void(const std::vector<Result>&)>;

    void batch(std::vector<Request> requests, Done done);
    Request request(int rank, int spacing_tck);
    void issue();
    void collect_words();

    void start_training();
    void calibrate(int step);
    void calibrate_decide(const std::array<int, 2>& decisions);
    void sweep_dqs(int rank, bool again);
    void sweep_vref();
    void start_mission();
    void fail(int flag);

    Characterisation measured_;
    int ranks_max_;
    LogicOutputs out_;
    LaneOutputs in_;
    long cycle_ = 0;
    std::uint32_t config_ = 0, flags_ = 0, mission_reads_ = 1000, step_ = 0;
    std::uint32_t errors_ = 0, bits_ = 0, reads_done_ = 0;
    bool read_pending_ = false;
    int read_address_ = 0;

    int mode_ = 2, tccd_ = 8, guard_ = 1;
    int ranks_ = 2;
    Codes reference_;
    std::vector<int> dqs_code_;
    int vref_code_ = 39;

    std::uint8_t prbs_ = 0x7f;
    std::deque<Request> queue_;
    std::deque<Flight> flight_;
    std::deque<Flight> pending_;  // reads waiting for their burst
    std::vector<Result> results_;
    std::size_t expecting_ = 0;
    Done done_;
    long last_command_tck_ = -1000;
    long frame_cycles_ = 0;
    long deadline_ = 0;

    // words from the demuxes
    std::deque<std::pair<int, bool>> words_[2];

    // offset calibration
    int cal_sign_[2] = {0, 0}, cal_magnitude_[2] = {0, 0}, cal_d0_[2] = {0, 0}, cal_bit_ = 0;
    int cal_wait_ = 0;
    std::array<int, 2> cal_ones_{}, cal_count_{};
    int cal_step_ = 0;

    bool mission_ = false;
    long mission_left_ = 0;
    int mission_rank_ = 0;
};

}  // namespace taprill
