// read.cpp - readers for ngspice wrdata files and edge-time files.
//
// wrdata writes, for k vectors, 2k columns per line: t v1 t v2 ... (%e numbers).
// Blank lines and lines starting with '#' or '*' are skipped, and so is the
// header that `set wr_vecnames` writes (tokens "time NAME time NAME ...") when it
// is the first line with text. Anything else that is not a full line of finite
// numbers, with the same even column count on every line, is an error.
#include "meas.hpp"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace meas {
namespace {

bool is_comment(const std::string& line) {
    const auto p = line.find_first_not_of(" \t\r");
    return p == std::string::npos || line[p] == '#' || line[p] == '*';
}

std::vector<std::string> tokens(const std::string& line) {
    std::istringstream s(line);
    std::vector<std::string> out;
    for (std::string tok; s >> tok;) out.push_back(tok);
    return out;
}

bool to_number(const std::string& tok, double& x) {
    char* end = nullptr;
    x = std::strtod(tok.c_str(), &end);
    return end != tok.c_str() && *end == '\0';
}

bool is_vecnames_header(const std::vector<std::string>& tok) {
    if (tok.size() % 2 != 0) return false;
    double x;
    for (std::size_t k = 0; k < tok.size(); ++k) {
        if (to_number(tok[k], x)) return false;
        if (k % 2 == 0 && tok[k] != "time") return false;
    }
    return true;
}

std::string where(const std::string& name, long line) {
    return name + ":" + std::to_string(line) + ": ";
}

std::ifstream open(const std::string& path) {
    std::ifstream f(path);
    if (!f) throw Error(path + ": cannot open");
    return f;
}

}  // namespace

Trace read_wrdata(std::istream& in, const std::string& name, int col) {
    if (col < 1) throw Error(name + ": column " + std::to_string(col) + " is not >= 1");
    Trace x;
    std::size_t ncols = 0;
    long n = 0;
    bool seen_text = false;
    for (std::string line; std::getline(in, line);) {
        ++n;
        if (is_comment(line)) continue;
        const auto tok = tokens(line);
        if (!seen_text && is_vecnames_header(tok)) {
            seen_text = true;
            continue;
        }
        seen_text = true;
        if (tok.size() % 2 != 0) throw Error(where(name, n) + "odd number of columns");
        if (ncols == 0) ncols = tok.size();
        if (tok.size() != ncols)
            throw Error(where(name, n) + std::to_string(tok.size()) + " columns, expected " +
                        std::to_string(ncols));
        if (2 * static_cast<std::size_t>(col) > ncols)
            throw Error(where(name, n) + "no vector " + std::to_string(col) + " in " +
                        std::to_string(ncols / 2));
        std::vector<double> num(tok.size());
        for (std::size_t k = 0; k < tok.size(); ++k) {  // the whole line must be numbers
            if (!to_number(tok[k], num[k])) throw Error(where(name, n) + "not a number: " + tok[k]);
            if (!std::isfinite(num[k])) throw Error(where(name, n) + "non-finite value");
        }
        const double t = num[2 * col - 2], v = num[2 * col - 1];
        if (!x.t.empty() && t < x.t.back()) throw Error(where(name, n) + "time goes back");
        x.t.push_back(t);
        x.v.push_back(v);
    }
    if (in.bad()) throw Error(name + ": read error");
    if (x.t.size() < 2) throw Error(name + ": fewer than 2 samples");
    return x;
}

Trace read_wrdata(const std::string& path, int col) {
    auto f = open(path);
    return read_wrdata(f, path, col);
}

std::vector<double> read_times(std::istream& in, const std::string& name) {
    std::vector<double> out;
    long n = 0;
    for (std::string line; std::getline(in, line);) {
        ++n;
        if (is_comment(line)) continue;
        const auto tok = tokens(line);
        double t;
        if (tok.size() != 1 || !to_number(tok[0], t))
            throw Error(where(name, n) + "expected one time a line");
        if (!std::isfinite(t)) throw Error(where(name, n) + "non-finite value");
        if (!out.empty() && t <= out.back()) throw Error(where(name, n) + "times not increasing");
        out.push_back(t);
    }
    if (in.bad()) throw Error(name + ": read error");
    if (out.empty()) throw Error(name + ": no edge times");
    return out;
}

std::vector<double> read_times(const std::string& path) {
    auto f = open(path);
    return read_times(f, path);
}

}  // namespace meas
