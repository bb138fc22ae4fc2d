// The logic and the lane clocked together, with the register bus and the mission check.
#pragma once

#include <cstdint>
#include <functional>
#include <memory>
#include <string>
#include <vector>

#include "taprill/link.hpp"

namespace taprill {

// register map of taprill_top (taprill_pkg)
namespace reg {
constexpr int id = 0x00, control = 0x01, config = 0x02, status = 0x03, flags = 0x04;
constexpr int step_timeout = 0x05, read_timeout = 0x06, vref = 0x09, trim = 0x0a, gap = 0x0b, cpt = 0x0c;
constexpr int rank_gate = 0x10, rank_strobe = 0x14, rank_eye = 0x1c, mission = 0x20, mission_reads = 0x21;
constexpr int errors = 0x22, bits = 0x23, reads_done = 0x24;
constexpr std::uint32_t train = 1u << 0, start_mission = 1u << 1, stop = 1u << 2, frame_reset = 1u << 3, flags_clear = 1u << 4;
constexpr std::uint32_t id_value = 0x54415052;

// flags
constexpr int trim_rise = 0, trim_fall = 1, gate_edge = 2, dqs_eye = 5, window = 9, verify = 10, step_timeout_flag = 11, missing = 13;
constexpr int first_pair = 14;

// status: step in bits 3..0
constexpr int step_done = 8, step_failed = 9, step_mission = 10;

std::uint32_t config_word(int mode, int tccd, int guard, int guard_raises = 3);
std::string flag_names(std::uint32_t flags);
}  // namespace reg

// Mission traffic as the bench checks it: bursts received against bursts sent, in issue order.
struct MissionCheck {
    long reads = 0;          // reads issued since the check started
    long received = 0;
    long bits = 0;
    long errors = 0;         // wrong bits, and 16 for every burst that never came
    int min_gap_tck = 1 << 30, max_gap_tck = 0;  // spacing of consecutive reads of different ranks
    int min_same_tck = 1 << 30;                  // spacing of consecutive reads of one rank
    long bit0_zeros = 0, bit0_ones = 0;          // bursts received with bit 0 at each value
    long bit0_errors = 0;
};

class LinkRun {
public:
    LinkRun(Logic& logic, const LinkParameters& parameters, const ModeCase& mode, const LaneFaults& faults = {}, unsigned seed = 1);

    void reset();
    void cycle(const RegisterAccess& access = {});
    void cycles(long count);
    void write(int address, std::uint32_t data);
    std::uint32_t read(int address);
    // Clocks until done() holds or limit cycles pass; true if it held.
    bool wait(const std::function<bool()>& done, long limit);

    long cycle_count() const { return cycles_; }
    double time_ps() const;
    Lane& lane() { return lane_; }
    Logic& logic() { return logic_; }
    const LogicOutputs& outputs() const { return logic_.outputs(); }

    // compares every rdata_valid burst from now on with the reads issued from now on
    void start_check();
    const MissionCheck& check() const { return check_; }
    // cycles with odt_one different from the mode's need
    long odt_faults() const { return odt_faults_; }
    long cal_cycles() const { return cal_cycles_; }

private:
    Logic& logic_;
    const ModeCase& mode_;
    Lane lane_;
    double tck_;
    long cycles_ = 0;
    bool checking_ = false;
    std::size_t expected_ = 0;   // index into the lane's issued reads
    long issued_seen_ = 0;
    MissionCheck check_;
    int last_rank_ = -1;
    std::vector<double> last_command_;
    double last_any_ = 0;
    long odt_faults_ = 0;
    long cal_cycles_ = 0;
};

// One mode case: reset, training through the logic, then mission reads checked bit for bit.
struct CaseOptions {
    long bits = 1000000;
    int tccd = 8;
    int guard = 1;
    LaneFaults faults;
    std::size_t bathtub_bits = 0;   // sampled bits that feed the bathtub
    unsigned seed = 1;
    long train_limit_cycles = 200000;  // 1 ms of link time
};

struct CaseResult {
    std::string name;
    bool trained = false;
    bool failed = false;
    bool mission_ended = false;   // the logic left its mission step within the bench's limit
    std::uint32_t flags = 0;
    std::uint32_t status = 0;
    double train_us = 0;
    MissionCheck check;
    long errors = 0;              // bench compare, bursts that never came included
    std::uint32_t logic_errors = 0, logic_bits = 0;
    int gap_tck = 0;
    std::vector<Lane::Taken> taken;
    int vref_code = 0, trim_rise = 0, trim_fall = 0;
    double cpt = 0;
    double margin_ui = 0;
    int missing_events = 0;
    long switch_hits = 0;
    long odt_faults = 0;
    double cpu_s = 0;
};

// A fresh logic for a mode case. The faults are there for the stand-in, which places its gates
// from the characterisation.
using LogicFactory = std::function<std::unique_ptr<Logic>(const ModeCase&, const LaneFaults&)>;

CaseResult run_case(const LogicFactory& factory, const LinkParameters& parameters, const ModeCase& mode, const CaseOptions& options);

// cpt as the logic reports it (RegCpt bits 9..0), or the table's when the register reads zero
double table_cpt(const Characterisation& measured);

}  // namespace taprill
