#include "logic_ctrl.hpp"

#include "Vurbel_ctrl.h"
#include "verilated.h"
#include "verilated_syms.h"

#include <cstring>

namespace urbel {

namespace {

class CtrlLogic : public Logic {
public:
    CtrlLogic() : context_(new VerilatedContext), top_(new Vurbel_ctrl(context_.get())) {
        top_->clk_ref = 0;
        top_->fb = 0;
        top_->we = 0;
        top_->addr = 0;
        top_->wdata = 0;
        top_->rst_n = 0;
        top_->eval();

        // the modulator's word, if the logic was Verilated with its signals public
        const VerilatedScopeNameMap* scopes = context_->scopeNameMap();
        if (scopes) {
            for (const auto& kv : *scopes) {
                VerilatedVarNameMap* vars = kv.second->varsp();
                if (!vars || !vars->count("fcw") || !vars->count("word") || !vars->count("word_carrier")) continue;
                VerilatedVar& var = vars->find("word")->second;
                if (var.vltype() == VLVT_UINT32) word_ = static_cast<const uint32_t*>(var.datap());
            }
        }
    }
    ~CtrlLogic() override { top_->final(); }

    void reset(bool asserted) override {
        top_->rst_n = asserted ? 0 : 1;
        top_->eval();
    }
    void clk_ref(bool level) override {
        top_->clk_ref = level;
        top_->eval();
    }
    void fb(bool level) override {
        top_->fb = level;
        top_->eval();
    }
    void bus(int addr, uint32_t wdata, bool we) override {
        top_->addr = addr;
        top_->wdata = wdata;
        top_->we = we;
        top_->eval();
    }
    uint32_t rdata() override { return top_->rdata; }

    bool divider_word(double& word) const override {
        if (!word_) return false;
        word = (*word_ & 0x1fffffffu) / 16777216.0;
        return true;
    }

    LogicOutputs outputs() const override {
        LogicOutputs o;
        o.band = top_->band;
        o.trim = top_->trim;
        o.hold = top_->hold;
        o.hsel = top_->hsel;
        o.en = top_->en;
        o.oen = top_->oen;
        o.ndiv = top_->ndiv;
        o.req = top_->req;
        o.lock = top_->lock;
        o.lol = top_->lol;
        o.cal_fail = top_->cal_fail;
        o.cfg_err = top_->cfg_err;
        return o;
    }

private:
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vurbel_ctrl> top_;
    const uint32_t* word_ = nullptr;
};

}  // namespace

std::unique_ptr<Logic> make_ctrl_logic() { return std::make_unique<CtrlLogic>(); }

}  // namespace urbel
