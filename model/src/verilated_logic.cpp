#include "taprill/verilated_logic.hpp"

#include <verilated.h>

#include "Vtaprill_top.h"

namespace taprill {

namespace {

class VerilatedLogic : public Logic {
public:
    VerilatedLogic() : context_(std::make_unique<VerilatedContext>()), top_(std::make_unique<Vtaprill_top>(context_.get())) {}
    ~VerilatedLogic() override { top_->final(); }

    std::string name() const override { return "rtl"; }

    void reset() override
    {
        top_->clk_i = 0;
        top_->rst_ni = 0;
        top_->reg_req_i = 0;
        top_->reg_we_i = 0;
        top_->reg_addr_i = 0;
        top_->reg_wdata_i = 0;
        apply(LaneOutputs{});
        top_->eval();
        for (int i = 0; i < 4; ++i)
            edge();
        top_->rst_ni = 1;
        top_->eval();
        edge();
        take();
    }

    void lane(const LaneOutputs& inputs) override
    {
        apply(inputs);
        top_->eval();
    }

    void clock(const RegisterAccess& access) override
    {
        top_->reg_req_i = access.request;
        top_->reg_we_i = access.write;
        top_->reg_addr_i = static_cast<std::uint8_t>(access.address);
        top_->reg_wdata_i = access.data;
        edge();
        take();
    }

    const LogicOutputs& outputs() const override { return out_; }

private:
    void apply(const LaneOutputs& in)
    {
        top_->gate_sample_i = in.gate_sample;
        top_->missing_i = in.missing;
        top_->rise_wclk_i = in.rise_wclk;
        top_->rise_word_i = static_cast<std::uint8_t>(in.rise_word);
        top_->rise_first_i = in.rise_first;
        top_->fall_wclk_i = in.fall_wclk;
        top_->fall_word_i = static_cast<std::uint8_t>(in.fall_word);
        top_->fall_first_i = in.fall_first;
    }

    void edge()
    {
        top_->clk_i = 1;
        top_->eval();
        top_->clk_i = 0;
        top_->eval();
    }

    void take()
    {
        out_.reg_rdata = top_->reg_rdata_o;
        out_.rd_start = top_->rd_start_o;
        out_.rd_phase = top_->rd_phase_o;
        out_.rd_rank = top_->rd_rank_o;
        out_.coarse = top_->coarse_o;
        out_.gate_code = top_->gate_code_o;
        out_.dqs_code = top_->dqs_code_o;
        out_.first_code = top_->first_code_o;
        out_.vref_code = top_->vref_code_o;
        out_.trim_rise = top_->trim_rise_o;
        out_.trim_fall = top_->trim_fall_o;
        out_.odt_one = top_->odt_one_o;
        out_.cal_en = top_->cal_en_o;
        out_.gate_train = top_->gate_train_o;
        out_.frame_rst = top_->frame_rst_o;
        out_.rdata = top_->rdata_o;
        out_.rdata_valid = top_->rdata_valid_o;
        out_.train_done = top_->train_done_o;
        out_.train_fail = top_->train_fail_o;
    }

    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vtaprill_top> top_;
    LogicOutputs out_;
};

}  // namespace

std::unique_ptr<Logic> make_verilated_logic()
{
    return std::make_unique<VerilatedLogic>();
}

}  // namespace taprill
