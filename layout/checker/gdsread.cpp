// gdsread.cpp: reading and flattening the GDS for coilcheck (gdsread.hpp).
#include "gdsread.hpp"

#include <libGDSII.h>

#include <cmath>
#include <cstdio>
#include <fstream>
#include <iterator>
#include <set>
#include <sstream>

namespace coil {

bool isConductor(int layer) {
    switch (layer) {
    case 8: case 10: case 30: case 50: case 67: case 126: case 134: case 36:  // metals, MIM
    case 19: case 29: case 49: case 66: case 125: case 133: case 129:         // vias
        return true;
    default:
        return false;
    }
}

namespace {

[[noreturn]] void fail(const std::string &why) { throw ReadError(why); }

// What libgdsii loses of an element: its whole strings, a path's end extensions and a
// reference's STRANS flags (it reads the bit array in the host's byte order, from the wrong end,
// so a reflection is never seen); MAG and ANGLE are taken here too, to keep the transform one read.
struct RawElement {
    int rtype = 0;
    std::string sname, text;
    int64_t bgnext = 0, endext = 0;
    bool refl = false, absMag = false, absAngle = false;
    double mag = 1, angle = 0;
};
struct RawStruct { std::string name; std::vector<RawElement> elements; };

enum DT { ND = 0, BIT = 1, I2 = 2, I4 = 3, R4 = 4, R8 = 5, STR = 6 };
// Data type of each record type as libgdsii expects it (record types 0x00 to 0x3b).
const int kType[0x3c] = {
    I2, I2, STR, R8, ND, I2, STR, ND, ND, ND, ND, ND, ND, I2, I2, I4,   // 00-0f
    I4, ND, STR, I2, ND, ND, I2, BIT, ND, STR, BIT, R8, R8, ND, ND, STR, // 10-1f
    STR, I2, I2, STR, STR, I2, BIT, I4, ND, ND, I2, I2, STR, ND, I2, I4, // 20-2f
    I4, I4, I2, I2, BIT, I4, I2, STR, ND, I2, STR, I2};                  // 30-3b

int64_t be(const unsigned char *p, int n) {
    uint64_t v = 0;
    for (int i = 0; i < n; ++i) v = (v << 8) | p[i];
    if (n < 8 && (p[0] & 0x80)) v -= (uint64_t)1 << (8 * n);   // two's complement
    return (int64_t)v;
}

// GDSII 8-byte real: sign, excess-64 exponent of 16, 56-bit mantissa.
double real8(const unsigned char *p) {
    uint64_t m = 0;
    for (int i = 1; i < 8; ++i) m = (m << 8) | p[i];
    double v = std::ldexp((double)m, 4 * ((p[0] & 0x7f) - 64) - 56);
    return p[0] & 0x80 ? -v : v;
}

// Walks every record once: lengths, types and payload sizes (libgdsii segfaults on an empty
// bit array and aborts on a record shorter than its header), the order of HEADER to ENDLIB,
// and the whole strings.
std::vector<RawStruct> checkRecords(const std::vector<unsigned char> &b) {
    std::vector<RawStruct> out;
    size_t pos = 0;
    int n = 0;
    bool inStruct = false, inElement = false, ended = false;
    while (!ended) {
        if (pos + 4 > b.size())
            fail(pos == 0 ? "empty file, not GDSII" : "truncated: no ENDLIB record");
        size_t len = (size_t)b[pos] << 8 | b[pos + 1];
        int rt = b[pos + 2], dt = b[pos + 3];
        std::ostringstream at;
        at << "record " << n << " at byte " << pos << ": ";
        if (len < 4 || len % 2) fail(at.str() + "bad record length " + std::to_string(len) + ", not GDSII");
        if (rt >= 0x3c) fail(at.str() + "unknown record type " + std::to_string(rt) + ", not GDSII");
        if (dt != kType[rt]) fail(at.str() + "data type disagrees with its record type, not GDSII");
        if (pos + len > b.size()) fail(at.str() + "truncated record");
        if (n == 0 && rt != 0x00) fail("no HEADER record first, not GDSII");
        const unsigned char *p = &b[pos + 4];
        size_t pl = len - 4;
        bool ok = true;
        switch (dt) {
        case ND: ok = pl == 0; break;
        case BIT: ok = pl == 2; break;
        case I2: ok = pl >= 2 && pl % 2 == 0; break;
        case I4: case R4: ok = pl >= 4 && pl % 4 == 0; break;
        case R8: ok = pl >= 8 && pl % 8 == 0; break;
        default: break;
        }
        if (rt == 0x03) ok = ok && pl == 16;             // UNITS
        if (rt == 0x13) ok = ok && pl == 4;              // COLROW
        if (rt == 0x10) ok = ok && pl % 8 == 0;          // XY: pairs
        if (!ok) fail(at.str() + "payload of " + std::to_string(pl) + " bytes does not fit its record type");
        std::string s;
        if (dt == STR) {
            s.assign((const char *)p, pl);
            while (!s.empty() && s.back() == '\0') s.pop_back();
        }
        switch (rt) {
        case 0x05: if (inStruct) fail(at.str() + "BGNSTR inside a cell"); out.emplace_back(); inStruct = true; break;
        case 0x06: if (!inStruct) fail(at.str() + "STRNAME outside a cell"); out.back().name = s; break;
        case 0x07: if (!inStruct || inElement) fail(at.str() + "misplaced ENDSTR"); inStruct = false; break;
        case 0x08: case 0x09: case 0x0a: case 0x0b: case 0x0c: case 0x15:
            if (!inStruct || inElement) fail(at.str() + "element outside a cell");
            out.back().elements.push_back(RawElement{});
            out.back().elements.back().rtype = rt;
            inElement = true;
            break;
        case 0x2d: fail(at.str() + "BOX element: libgdsii does not read it");
        case 0x14: fail(at.str() + "TEXTNODE element: libgdsii does not read it");
        case 0x11: if (!inElement) fail(at.str() + "ENDEL outside an element"); inElement = false; break;
        case 0x12: if (inElement) out.back().elements.back().sname = s; break;
        case 0x19: if (inElement) out.back().elements.back().text = s; break;
        case 0x30: if (inElement) out.back().elements.back().bgnext = be(p, 4); break;
        case 0x31: if (inElement) out.back().elements.back().endext = be(p, 4); break;
        case 0x1a:                                       // STRANS: bit 0 is the word's MSB
            if (inElement) {
                unsigned w = (unsigned)p[0] << 8 | p[1];
                RawElement &e = out.back().elements.back();
                e.refl = w & 0x8000; e.absMag = w & 0x0004; e.absAngle = w & 0x0002;
            }
            break;
        case 0x1b: if (inElement) out.back().elements.back().mag = real8(p); break;
        case 0x1c: if (inElement) out.back().elements.back().angle = real8(p); break;
        case 0x04: if (inStruct) fail(at.str() + "ENDLIB inside a cell"); ended = true; break;
        default: break;
        }
        pos += len;
        ++n;
    }
    for (; pos < b.size(); ++pos)
        if (b[pos] != 0) fail("bytes after ENDLIB, not GDSII");
    return out;
}

struct Xf {                          // p' = M p + t
    double a = 1, b = 0, c = 0, d = 1, tx = 0, ty = 0;
    Pt apply(double x, double y) const {
        return Pt{(int64_t)std::llround(a * x + b * y + tx), (int64_t)std::llround(c * x + d * y + ty)};
    }
    Xf then(const Xf &o) const {     // this after o: this(o(p))
        Xf r;
        r.a = a * o.a + b * o.c; r.b = a * o.b + b * o.d;
        r.c = c * o.a + d * o.c; r.d = c * o.b + d * o.d;
        r.tx = a * o.tx + b * o.ty + tx; r.ty = c * o.tx + d * o.ty + ty;
        return r;
    }
};

class Flattener {
public:
    Flattener(libGDSII::GDSIIData &lib, const std::vector<RawStruct> &raw, Flat &out)
        : lib_(lib), raw_(raw), out_(out) {
        for (size_t i = 0; i < raw.size(); ++i) {
            if (!byName_.emplace(raw[i].name, (int)i).second) fail("two cells named " + raw[i].name);
        }
        state_.assign(raw.size(), 0);
        conductor_.assign(raw.size(), false);
    }

    int find(const std::string &name) const {
        auto it = byName_.find(name);
        return it == byName_.end() ? -1 : it->second;
    }

    int pickTop(const std::string &top) {
        if (!top.empty()) {
            int t = find(top);
            if (t < 0) fail("no cell named " + top);
            return t;
        }
        std::set<int> referenced;
        for (const auto &s : raw_)
            for (const auto &e : s.elements)
                if (e.rtype == 0x0a || e.rtype == 0x0b) referenced.insert(find(e.sname));
        std::vector<int> tops;
        for (size_t i = 0; i < raw_.size(); ++i)
            if (!referenced.count((int)i)) tops.push_back((int)i);
        if (tops.empty()) fail("no top cell (every cell is referenced)");
        if (tops.size() > 1) fail("several top cells (" + raw_[tops[0]].name + ", " + raw_[tops[1]].name +
                                  ", ...): name one on the command line");
        return tops[0];
    }

    // Whether a cell holds conductor shapes, itself or below; checks references resolve and
    // the hierarchy has no cycle.
    bool holdsConductor(int s) {
        if (state_[s] == 2) return conductor_[s];
        if (state_[s] == 1) fail("cell " + raw_[s].name + " references itself");
        state_[s] = 1;
        bool any = false;
        const auto &els = lib_.Structs[s]->Elements;
        for (size_t i = 0; i < els.size(); ++i) {
            const auto *e = els[i];
            if (e->Type == BOUNDARY || e->Type == PATH) any = any || isConductor(e->Layer);
            if (e->Type == SREF || e->Type == AREF) {
                int c = find(raw_[s].elements[i].sname);
                if (c < 0) fail("cell " + raw_[s].name + " references a missing cell " + raw_[s].elements[i].sname);
                any = holdsConductor(c) || any;
            }
        }
        state_[s] = 2;
        conductor_[s] = any;
        return any;
    }

    void flatten(int s, const Xf &xf) {
        const auto &els = lib_.Structs[s]->Elements;
        for (size_t i = 0; i < els.size(); ++i) {
            const auto *e = els[i];
            const RawElement &r = raw_[s].elements[i];
            const std::string where = "cell " + raw_[s].name + ", element " + std::to_string(i);
            switch (e->Type) {
            case BOUNDARY: boundary(*e, xf, where); break;
            case PATH: path(*e, r, xf, where); break;
            case TEXT:
                if (e->XY.size() != 2) fail(where + ": TEXT without one point");
                out_.texts.push_back(Text{e->Layer, e->TextType, r.text, xf.apply(e->XY[0], e->XY[1])});
                break;
            case SREF: case AREF: reference(s, *e, r, xf, where); break;
            default: break;
            }
        }
    }

private:
    void boundary(const GDSIIElement &e, const Xf &xf, const std::string &where) {
        if (e.XY.size() < 8) fail(where + ": BOUNDARY with fewer than 4 points");
        Shape sh{e.Layer, e.DataType, {}};
        for (size_t k = 0; k + 1 < e.XY.size(); k += 2) sh.pts.push_back(xf.apply(e.XY[k], e.XY[k + 1]));
        if (sh.pts.size() > 1 && sh.pts.front().x == sh.pts.back().x && sh.pts.front().y == sh.pts.back().y)
            sh.pts.pop_back();
        out_.shapes.push_back(std::move(sh));
    }

    // A Manhattan path on a conductor layer, as one rectangle a segment.
    void path(const GDSIIElement &e, const RawElement &r, const Xf &xf, const std::string &where) {
        if (!isConductor(e.Layer)) return;
        int64_t w = std::llabs((int64_t)e.Width);
        if (w == 0) return;
        std::vector<Pt> p;
        for (size_t k = 0; k + 1 < e.XY.size(); k += 2) p.push_back(xf.apply(e.XY[k], e.XY[k + 1]));
        if (p.size() < 2) fail(where + ": PATH with fewer than 2 points");
        int64_t h = w / 2, ext0 = 0, ext1 = 0;
        if (e.PathType == 1 || e.PathType == 2) ext0 = ext1 = h;   // round ends taken as square
        else if (e.PathType == 4) { ext0 = r.bgnext; ext1 = r.endext; }
        for (size_t k = 0; k + 1 < p.size(); ++k) {
            Pt a = p[k], b = p[k + 1];
            if (a.x != b.x && a.y != b.y) fail(where + ": PATH segment off the axes on a conductor layer");
            int64_t ea = k == 0 ? ext0 : h, eb = k + 2 == p.size() ? ext1 : h;
            int64_t x0, x1, y0, y1;
            if (a.y == b.y) {
                bool fwd = b.x >= a.x;
                x0 = fwd ? a.x - ea : b.x - eb; x1 = fwd ? b.x + eb : a.x + ea;
                y0 = a.y - h; y1 = a.y + h;
            } else {
                bool fwd = b.y >= a.y;
                y0 = fwd ? a.y - ea : b.y - eb; y1 = fwd ? b.y + eb : a.y + ea;
                x0 = a.x - h; x1 = a.x + h;
            }
            out_.shapes.push_back(Shape{e.Layer, e.DataType, {{x0, y0}, {x1, y0}, {x1, y1}, {x0, y1}}});
        }
    }

    void reference(int s, const GDSIIElement &e, const RawElement &r, const Xf &xf, const std::string &where) {
        int c = find(r.sname);
        if (c < 0) fail(where + ": reference to a missing cell " + r.sname);
        bool metal = holdsConductor(c);
        double ang = r.angle, mag = r.mag;           // libgdsii's Refl, AbsMag, AbsAngle are wrong
        double q = ang / 90.0;
        bool right = std::fabs(q - std::nearbyint(q)) < 1e-9;
        if (metal && (!right || std::fabs(mag - 1.0) > 1e-12 || r.absMag || r.absAngle))
            fail(where + ": reference to " + r.sname + " (holding metal) at angle " + std::to_string(ang) +
                 ", magnification " + std::to_string(mag) + (r.absMag || r.absAngle ? ", absolute" : "") +
                 ": only multiples of 90 degrees and 1 are read");
        Xf local;
        double cs = std::cos(ang * M_PI / 180), sn = std::sin(ang * M_PI / 180);
        if (right) {
            int k = ((int)std::llround(q) % 4 + 4) % 4;
            const int C[4] = {1, 0, -1, 0}, S[4] = {0, 1, 0, -1};
            cs = C[k]; sn = S[k];
        }
        double f = r.refl ? -1 : 1;                  // reflect about x first, then rotate
        local.a = mag * cs; local.b = -mag * sn * f;
        local.c = mag * sn; local.d = mag * cs * f;
        (void)s;
        if (e.Type == SREF) {
            if (e.XY.size() != 2) fail(where + ": SREF without one point");
            local.tx = e.XY[0]; local.ty = e.XY[1];
            flatten(c, xf.then(local));
            return;
        }
        if (e.XY.size() != 6 || e.Columns <= 0 || e.Rows <= 0) fail(where + ": AREF without 3 points and a size");
        double cx = double(e.XY[2] - e.XY[0]) / e.Columns, cy = double(e.XY[3] - e.XY[1]) / e.Columns;
        double rx = double(e.XY[4] - e.XY[0]) / e.Rows, ry = double(e.XY[5] - e.XY[1]) / e.Rows;
        for (int i = 0; i < e.Columns; ++i)
            for (int j = 0; j < e.Rows; ++j) {
                Xf l = local;
                l.tx = e.XY[0] + i * cx + j * rx;
                l.ty = e.XY[1] + i * cy + j * ry;
                flatten(c, xf.then(l));
            }
    }

    libGDSII::GDSIIData &lib_;
    const std::vector<RawStruct> &raw_;
    Flat &out_;
    std::map<std::string, int> byName_;
    std::vector<int> state_;
    std::vector<bool> conductor_;
};

}  // namespace

Flat readFlat(const std::string &file, const std::string &top) {
    std::ifstream in(file, std::ios::binary);
    if (!in) fail("cannot open the file");
    std::vector<unsigned char> bytes((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
    std::vector<RawStruct> raw = checkRecords(bytes);

    libGDSII::GDSIIData lib(file);
    if (lib.ErrMsg) fail("libgdsii: " + *lib.ErrMsg);
    if (lib.Structs.size() != raw.size()) fail("libgdsii read a different number of cells");
    for (size_t i = 0; i < raw.size(); ++i)
        if (lib.Structs[i]->Elements.size() != raw[i].elements.size())
            fail("libgdsii read a different number of elements in cell " + raw[i].name);
    Flat out;
    out.dbuMicron = lib.FileUnits[1] * 1e6;
    if (!(out.dbuMicron > 0) || !std::isfinite(out.dbuMicron)) fail("no database unit in UNITS");
    Flattener f(lib, raw, out);
    int t = f.pickTop(top);
    out.top = raw[t].name;
    f.holdsConductor(t);
    f.flatten(t, Xf{});
    return out;
}

}  // namespace coil
