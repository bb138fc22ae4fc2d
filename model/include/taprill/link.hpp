// Bit-by-bit link model: the analog lane and the DRAM ranks around the logic's ports.
#pragma once

#include <array>
#include <cstdint>
#include <deque>
#include <functional>
#include <queue>
#include <random>
#include <string>
#include <vector>

#include "taprill/record.hpp"
#include "taprill/reference.hpp"

namespace taprill {

// logic outputs
struct LogicOutputs {
    std::uint32_t reg_rdata = 0;
    bool rd_start = false;
    int rd_phase = 0;
    int rd_rank = 0;
    int coarse = 0;
    int gate_code = 0;
    int dqs_code = 0;
    int first_code = 0;
    int vref_code = 0;
    int trim_rise = 0;
    int trim_fall = 0;
    bool odt_one = false;
    bool cal_en = false;
    bool gate_train = false;
    bool frame_rst = false;
    std::uint16_t rdata = 0;
    bool rdata_valid = false;
    bool train_done = false;
    bool train_fail = false;
};

// lane outputs, the logic's asynchronous inputs
struct LaneOutputs {
    bool gate_sample = false;
    bool missing = false;
    bool rise_wclk = false;
    int rise_word = 0;
    bool rise_first = false;
    bool fall_wclk = false;
    int fall_word = 0;
    bool fall_first = false;

    bool operator==(const LaneOutputs& other) const;
    bool operator!=(const LaneOutputs& other) const { return !(*this == other); }
};

struct RegisterAccess {
    bool request = false;
    bool write = false;
    int address = 0;
    std::uint32_t data = 0;
};

// taprill_top, Verilated or a stand-in
class Logic {
public:
    virtual ~Logic() = default;
    virtual std::string name() const = 0;
    // rst_ni low for a few cycles, then high
    virtual void reset() = 0;
    // an asynchronous input change between clock edges
    virtual void lane(const LaneOutputs& inputs) = 0;
    // one clk_i cycle: register inputs, rising edge, falling edge
    virtual void clock(const RegisterAccess& access) = 0;
    virtual const LogicOutputs& outputs() const = 0;
};

// Response to one 0 bit on an idle (all 1) bus, at the slicer input, in mV below the 1 level.
struct PulseResponse {
    double start_ps = 0;   // first tap after the bit leaves the DRAM
    double step_ps = 0;
    std::vector<double> mv;

    double at(double after_ps) const;
    double span_ps() const { return step_ps * (mv.size() - 1); }
};

struct Channel {
    double one_mv = 0;  // differential CTLE output with the bus at its 1 level, at the fitted VREF
    PulseResponse near, far;
};

// Model parameters: the reference characterisation plus the pulse responses and noise.
struct LinkParameters {
    Characterisation measured;
    double ui_ps = 625;
    int cl_tck = 8;
    std::array<double, 2> dram_edge0_ps{};  // command to data edge 0 leaving the DRAM, near and far stub
    Channel one_dimm, two_dimm;
    double pulse_vref_v = 0;  // VREF while the pulse responses were taken
    double ctle_gain = 1;     // differential output over pad minus VREF, at DC
    double noise_mv = 0;      // rms at the slicer input
    bool noise_assumed = false;
    double jitter_ps = 3;     // rms on every sampling edge
    double switch_ps = -40;   // extra move of an edge inside the DQS line when its code changes
    bool one_dimm_assumed = false;
    std::vector<std::string> notes;

    static LinkParameters from(const Record& record);
};

extern const char* const pulse_keys_help;

// mode table
struct RankPlace {
    int stub = 0;          // 0 near slot, 1 far slot
    double delay_ps = 0;   // DQS arrival relative to rank 0
};

struct ModeCase {
    std::string name;
    int mode = 0;          // register code, 1D1R = 0 .. 2D2R2R = 5
    bool one_dimm = false;
    std::vector<RankPlace> ranks;
    int first_rank = 0, last_rank = 0;  // the trained pair
};

// The six cases with the ranks' DQS delays spread over `spread_ps` from first to last.
std::vector<ModeCase> mode_table(double spread_ps = 900);
const ModeCase& mode_case(const std::vector<ModeCase>& table, const std::string& name);

// Deliberate departures of the lane from the characterisation, for the logic's bench.
struct LaneFaults {
    double vref_error_mv = 0;      // VREF DAC error at the pad
    double trip_rise_shift_mv = 0; // slicer offset added to every trim code
    double trip_fall_shift_mv = 0;
    double strobe_shift_ps = 0;    // added to every strobe latency
    long drop_strobe_read = -1;    // this read (in issue order) returns DQ but a cut strobe
    int drop_strobe_edges = 0;     // strobe edges it keeps, from edge -2 on
    double arrival_shift_ps = 0;   // every rank's arrival moved by this much
};

// One rank as the lane sees it in a mode case.
struct LaneRank {
    RankArrival arrival;   // relative to the read command
    double dram_edge0_ps = 0;
    const PulseResponse* pulse = nullptr;
};

// The ranks of a mode case, and the characterisation as the reference routine would see them.
std::vector<LaneRank> lane_ranks(const LinkParameters& parameters, const ModeCase& mode, const LaneFaults& faults = {});
Characterisation mode_characterisation(const LinkParameters& parameters, const ModeCase& mode, const LaneFaults& faults = {});

// The analog lane and the DRAMs, event by event in ps from time zero.
class Lane {
public:
    Lane(const LinkParameters& parameters, const ModeCase& mode, const LaneFaults& faults = {}, unsigned seed = 1);

    // The logic's outputs after the clk_i rising edge at time_ps.
    void drive(double time_ps, const LogicOutputs& outputs);
    // Advances to time_ps; `changed` is called at every change of the lane's outputs, in time order.
    void advance(double time_ps, const std::function<void(double, const LaneOutputs&)>& changed);

    const LaneOutputs& outputs() const { return out_; }

    // Bits of each read in issue order, as the DRAM returned them.
    struct Issued {
        int rank = 0;
        double command_ps = 0;
        std::array<int, 16> bits{};
        bool strobe = true;
    };
    const std::deque<Issued>& issued() const { return issued_; }
    long reads() const { return reads_; }
    // the read with this issue index returns its data with its strobe cut after `edges` edges
    void drop_strobe(long read, int edges = 0) { faults_.drop_strobe_read = read; faults_.drop_strobe_edges = edges; }
    void forget_issued(std::size_t count);

    // slicer input in mV against the slicer's own zero, with the VREF code given
    double slicer_mv(double time_ps, int vref_code) const;
    double threshold_mv(int slicer, int trim) const;

    // Bathtub: while recording, each sampled bit adds its estimated error probability at
    // sampling offsets of -0.5 .. 0.5 UI in steps of 1/64 UI, with the noise and jitter assumed.
    static constexpr int bathtub_steps = 65;
    void record(bool on, std::size_t limit) { recording_ = on; sample_limit_ = limit; }
    std::size_t recorded() const { return recorded_; }
    // error probability by offset, for each rank
    std::vector<std::vector<double>> bathtub() const;

    int missing_events() const { return missing_events_; }
    // sampling edges (those of bits 0 to 15) inside the DQS line when its code changed
    long switch_hits() const { return switch_hits_; }
    void clear_counts() { switch_hits_ = 0; missing_events_ = 0; }

    // codes each rank's latest read was taken with, and its open_late from the command
    struct Taken {
        int coarse = -1;
        int gate_code = -1;
        int dqs_code = -1;
        int first_code = -1;
        double open_late_ps = 0;
    };
    const std::vector<Taken>& taken() const { return taken_; }
    const std::vector<LaneRank>& ranks() const { return ranks_; }

private:
    enum class Kind { gate_code_load, open_late, gate_edge, line_exit, word, wclk_rise, wclk_fall, calibration, frame };

    struct Event {
        double time = 0;
        long order = 0;
        Kind kind = Kind::word;
        long id = 0;       // read, edge or word
        int side = 0;
        bool operator>(const Event& other) const { return time != other.time ? time > other.time : order > other.order; }
    };

    struct Read {
        long index = 0;
        int rank = 0;
        double command = 0;
        int coarse = 0;
        int gate_code = 0;
        double open_late = 0;
        int dqs_code = 0;
        int first_code = 0;
    };

    struct Burst {
        long read = 0;
        int rank = 0;
        double command = 0;
        double dram_edge0 = 0;
        std::array<int, 16> bits{};
        std::array<double, 18> edges{};  // gate input, edges -2 .. 15
        bool strobe = true;
        int strobe_edges = 18;           // fewer for a cut strobe
    };

    struct StrobeEdge {
        double enter = 0;
        double delay = 0;
        bool rising = true;
        bool first = false;
        bool done = false;
        int first_code = 0;
        bool calibration = false;
        long burst_read = -1;  // read whose burst it belongs to
        int gated_index = -1;  // 0 for edge -2
    };

    struct Demux {
        int state = 0;
        int pending = -1;       // decision of the previous edge, not captured yet
        std::array<int, 4> shift{};
    };

    struct Word {
        int bits = 0;
        bool first = false;
    };

    // bus history: the logic's outputs by clock edge
    struct Snapshot {
        double time = 0;
        LogicOutputs out;
    };

    const LogicOutputs& bus_at(double time) const;
    void push(double time, Kind kind, long id = 0, int side = 0);
    Burst* burst_of(long read);
    const Read* read_of(long read) const;
    void handle(const Event& event);
    void open_late(Read& read);
    void gate_edge(const Burst& burst, int edge);
    void enter_line(double time, bool rising, bool calibration, long burst_read, int gated_index);
    double line_delay(const StrobeEdge& edge, int code) const;
    void line_exit(long id);
    void slicer_edge(double time, bool rising, bool calibration, long burst_read, int gated_index);
    void switch_code(double time, int code);
    bool strobe_high(double time) const;
    void frame_reset();
    void prune(double time);

    LinkParameters parameters_;
    ModeCase mode_;
    LaneFaults faults_;
    std::vector<LaneRank> ranks_;
    const Channel* channel_ = nullptr;
    double tck_ = 1250, ui_ = 625;
    std::vector<double> trip_[2];

    std::mt19937_64 random_;
    std::normal_distribution<double> normal_{0.0, 1.0};

    std::priority_queue<Event, std::vector<Event>, std::greater<Event>> events_;
    long order_ = 0;
    double now_ = 0;
    std::deque<Snapshot> history_;

    std::deque<Read> reads_pending_;
    std::deque<Burst> bursts_;
    std::deque<Issued> issued_;
    long reads_ = 0;
    std::uint8_t prbs_ = 0x7f;

    // gate
    bool latch_open_ = false;
    double latch_enable_ = 0;
    double latch_closed_at_ = -1e300;
    int falls_passed_ = 0;
    int edges_passed_ = 0;
    bool missing_ = false;
    int missing_events_ = 0;

    // strobe line
    std::deque<StrobeEdge> line_;
    long line_base_ = 0;
    int line_code_ = 0;
    int line_first_code_ = 0;

    Demux demux_[2];
    std::deque<std::pair<double, Word>> words_[2];
    long word_base_[2] = {0, 0};

    LaneOutputs out_;

    std::vector<Taken> taken_;
    long switch_hits_ = 0;
    bool recording_ = false;
    std::size_t sample_limit_ = 0;
    std::size_t recorded_ = 0;
    std::vector<std::vector<double>> error_sum_;
    std::vector<long> error_count_;
    void add_bathtub(double time, int rank, int bit, int slicer, const LogicOutputs& bus);
};

}  // namespace taprill
