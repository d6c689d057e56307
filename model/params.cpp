#include "params.hpp"

#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <set>
#include <sstream>

namespace urbel {

namespace {

std::string trim(const std::string& s) {
    size_t a = s.find_first_not_of(" \t\r");
    if (a == std::string::npos) return "";
    size_t b = s.find_last_not_of(" \t\r");
    return s.substr(a, b - a + 1);
}

bool valid_key(const std::string& key) {
    if (key.empty()) return false;
    for (char c : key)
        if (!(std::isalnum(static_cast<unsigned char>(c)) || c == '.' || c == '_' || c == '-'))
            return false;
    return true;
}

double to_number(const std::string& word, const std::string& key) {
    const char* begin = word.c_str();
    char* end = nullptr;
    errno = 0;
    double v = std::strtod(begin, &end);
    if (end == begin || *end != '\0' || errno == ERANGE)
        throw ParamError("key " + key + ": '" + word + "' is not a number");
    if (!std::isfinite(v)) throw ParamError("key " + key + ": non-finite value '" + word + "'");
    return v;
}

class Keys {
public:
    explicit Keys(const std::map<std::string, std::vector<std::string>>& k) : keys_(k) {}

    bool has(const std::string& key) const { return keys_.count(key) != 0; }

    std::vector<double> list(const std::string& key, size_t min_count = 1) {
        auto it = keys_.find(key);
        if (it == keys_.end()) throw ParamError("missing key " + key);
        used_.insert(key);
        std::vector<double> out;
        for (const auto& w : it->second) out.push_back(to_number(w, key));
        if (out.size() < min_count)
            throw ParamError("key " + key + ": " + std::to_string(out.size()) + " values, need " +
                             std::to_string(min_count));
        return out;
    }

    std::vector<double> exactly(const std::string& key, size_t count) {
        auto v = list(key, count);
        if (v.size() != count)
            throw ParamError("key " + key + ": " + std::to_string(v.size()) + " values, need exactly " +
                             std::to_string(count));
        return v;
    }

    double one(const std::string& key) { return exactly(key, 1)[0]; }

    std::string word(const std::string& key) {
        auto it = keys_.find(key);
        if (it == keys_.end()) throw ParamError("missing key " + key);
        used_.insert(key);
        if (it->second.size() != 1) throw ParamError("key " + key + ": need one word");
        return it->second[0];
    }

    std::vector<std::string> unused() const {
        std::vector<std::string> out;
        for (const auto& kv : keys_)
            if (!used_.count(kv.first)) out.push_back(kv.first);
        return out;
    }

    const std::map<std::string, std::vector<std::string>>& all() const { return keys_; }

private:
    const std::map<std::string, std::vector<std::string>>& keys_;
    std::set<std::string> used_;
};

void require_ascending(const std::vector<double>& v, const std::string& key) {
    for (size_t i = 1; i < v.size(); ++i)
        if (!(v[i] > v[i - 1])) throw ParamError("key " + key + ": grid is not ascending");
}

void require_positive(double v, const std::string& key) {
    if (!(v > 0)) throw ParamError("key " + key + ": must be positive");
}

}  // namespace

std::map<std::string, std::vector<std::string>> parse_param_text(const std::string& text,
                                                                 const std::string& source) {
    std::map<std::string, std::vector<std::string>> keys;
    std::istringstream in(text);
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        std::string where = source + ":" + std::to_string(number);
        size_t hash = line.find('#');
        if (hash != std::string::npos) line = line.substr(0, hash);
        line = trim(line);
        if (line.empty()) continue;

        size_t eq = line.find('=');
        if (eq == std::string::npos) throw ParamError(where + ": no '=' in line");
        std::string key = trim(line.substr(0, eq));
        if (!valid_key(key)) throw ParamError(where + ": bad key '" + key + "'");
        std::istringstream values(line.substr(eq + 1));
        std::vector<std::string> words;
        std::string w;
        while (values >> w) words.push_back(w);
        if (words.empty()) throw ParamError(where + ": key " + key + " has no value");
        if (keys.count(key)) throw ParamError(where + ": key " + key + " given twice");
        keys[key] = words;
    }
    return keys;
}

Params params_from_keys(const std::map<std::string, std::vector<std::string>>& raw) {
    Keys k(raw);
    Params p;

    p.corner = k.word("corner");
    p.vdd = k.one("vdd");
    p.temp = k.one("temp");
    p.fref = k.one("fref");
    require_positive(p.vdd, "vdd");
    require_positive(p.fref, "fref");

    // RING
    p.ring_vctrl = k.list("ring.vctrl", 2);
    require_ascending(p.ring_vctrl, "ring.vctrl");
    // A run on preset codes needs only its own band's table; a band without one fails where
    // it is used.
    int tables = 0;
    for (int b = 0; b < kBands; ++b) {
        std::string key = "ring.f.b" + std::to_string(b);
        if (!k.has(key)) continue;
        p.ring_f[b] = k.exactly(key, p.ring_vctrl.size());
        for (double f : p.ring_f[b])
            if (f < 0) throw ParamError("key " + key + ": negative frequency");
        ++tables;
    }
    if (tables == 0) throw ParamError("missing key ring.f.b0 .. ring.f.b7");
    p.ring_pole_hz = k.one("ring.pole_hz");
    require_positive(p.ring_pole_hz, "ring.pole_hz");
    if (k.has("ring.tc")) {
        p.has_ring_tc = true;
        p.ring_tc = k.one("ring.tc");
    }

    // PUMP
    auto iup = k.exactly("cp.iup", kTrims);
    auto idn = k.exactly("cp.idn", kTrims);
    for (int i = 0; i < kTrims; ++i) {
        p.cp_iup[i] = iup[i];
        p.cp_idn[i] = idn[i];
        require_positive(iup[i], "cp.iup");
        require_positive(idn[i], "cp.idn");
    }
    p.cp_vgrid = k.list("cp.vgrid", 2);
    require_ascending(p.cp_vgrid, "cp.vgrid");
    p.cp_iup_v = k.exactly("cp.iup_v", p.cp_vgrid.size());
    p.cp_idn_v = k.exactly("cp.idn_v", p.cp_vgrid.size());
    p.cp_leak = k.one("cp.leak");
    auto hold = k.exactly("cp.hold_v", 3);
    for (int i = 0; i < 3; ++i) p.cp_hold_v[i] = hold[i];
    p.cp_clamp_v = k.one("cp.clamp_v");

    // FILTER, PFD, DIVIDER, OUTPUT
    p.lf_r1 = k.one("lf.r1");
    p.lf_c1 = k.one("lf.c1");
    p.lf_c2 = k.one("lf.c2");
    require_positive(p.lf_r1, "lf.r1");
    require_positive(p.lf_c1, "lf.c1");
    require_positive(p.lf_c2, "lf.c2");
    p.pfd_reset_s = k.one("pfd.reset_s");
    p.pfd_delay_s = k.one("pfd.delay_s");
    p.mmd_delay_s = k.one("mmd.delay_s");
    double mmd_p = k.one("mmd.p");
    if (mmd_p != std::floor(mmd_p) || mmd_p < 1 || mmd_p > 8)
        throw ParamError("key mmd.p: must be an integer from 1 to 8");
    p.mmd_p = static_cast<int>(mmd_p);
    if (k.has("out.delay_s")) {
        p.has_out = true;
        p.out_delay_s = k.one("out.delay_s");
    }
    if (p.pfd_reset_s < 0 || p.pfd_delay_s < 0 || p.mmd_delay_s < 0 || p.out_delay_s < 0)
        throw ParamError("negative delay");

    // NOISE
    bool any_noise = false;
    for (const auto& kv : raw)
        if (kv.first.rfind("noise.", 0) == 0) any_noise = true;
    if (any_noise) {
        p.has_noise = true;
        p.noise_f = k.list("noise.f", 2);
        require_ascending(p.noise_f, "noise.f");
        auto op = k.exactly("noise.op", 3);
        for (int i = 0; i < 3; ++i) p.noise_op[i] = op[i];
        for (const auto& kv : raw) {
            const std::string prefix = "noise.ring.";
            if (kv.first.rfind(prefix, 0) == 0)
                p.noise_ring[kv.first.substr(prefix.size())] = k.exactly(kv.first, p.noise_f.size());
        }
        if (p.noise_ring.empty()) throw ParamError("missing key noise.ring.<source>");
        p.noise_cp = k.exactly("noise.cp", p.noise_f.size());
        p.noise_r1 = k.one("noise.r1");
        for (double v : p.noise_cp)
            if (v < 0) throw ParamError("key noise.cp: negative density");
        if (p.noise_r1 < 0) throw ParamError("key noise.r1: negative density");
    }

    for (const auto& key : k.unused()) std::cerr << "params: key " << key << " is not used\n";
    return p;
}

Params read_params(const std::vector<std::string>& paths) {
    if (paths.empty()) throw ParamError("no parameter file given");
    std::map<std::string, std::vector<std::string>> all;
    for (const auto& path : paths) {
        std::ifstream in(path);
        if (!in) throw ParamError("cannot read " + path);
        std::stringstream text;
        text << in.rdbuf();
        // a key repeated in a second file must repeat its value (corner, fref and the like)
        for (auto& kv : parse_param_text(text.str(), path)) {
            auto it = all.find(kv.first);
            if (it != all.end() && it->second != kv.second)
                throw ParamError(path + ": key " + kv.first + " differs from an earlier file");
            all[kv.first] = kv.second;
        }
    }
    return params_from_keys(all);
}

}  // namespace urbel
