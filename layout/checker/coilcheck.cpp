// coilcheck: the layout rules of the DCO's capacitor banks drawn under the coil (circuit-in-the-coil).
//   coilcheck FILE.gds [TOPCELL]
// Rules, on what lies inside the marker 230/1 (the outer edge of the coil's innermost turn):
//   size       the wide part of each metal and of MIM (opening by 2.0 um) in pieces of at most 7 x 7 um
//   direction  every run of the nets TP and TN inside 230/0 perpendicular to the coil current
//   tree       every net a tree through metal and vias, no ring
// Exit 0 pass, 1 breach, 2 a file or marker that can't be checked. The notes of the layout
// checker (docs/notes/layout-checker.md) give the reasons of each threshold.
#include "gdsread.hpp"

#include <boost/polygon/polygon.hpp>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <numeric>
#include <set>
#include <string>
#include <unordered_map>
#include <vector>

namespace bp = boost::polygon;
using namespace boost::polygon::operators;
using coil::Pt;

typedef bp::polygon_90_set_data<int> PSet;
typedef bp::polygon_90_with_holes_data<int> Poly;
typedef bp::rectangle_data<int> Rect;
typedef bp::point_data<int> BPt;

namespace {

const double kWideUm = 2.0;        // strips this wide or less are trunks, not wide metal
const double kCellUm = 7.0;        // the specification's unit cell, 7 x 7 um
const double kRunAspect = 3.0;     // a run: long side >= 3 x short side
const double kRunUm = 4.0;         //        and >= 4 um
const double kAngleDeg = 1.0;      // perpendicular within 1 degree of the side's normal
const double kStairUm = 0.05;      // step of the Manhattan staircase inscribed in 230/1

struct Layer { int gds; const char *name; };
const Layer kMetals[] = {{8, "Metal1"}, {10, "Metal2"}, {30, "Metal3"}, {50, "Metal4"},
                         {67, "Metal5"}, {126, "TopMetal1"}, {134, "TopMetal2"}, {36, "MIM"}};
const int kNM = sizeof kMetals / sizeof kMetals[0];
struct Via { int gds; const char *name; int lo, hi; };   // lo, hi: indices in kMetals
const Via kVias[] = {{19, "Via1", 0, 1}, {29, "Via2", 1, 2}, {49, "Via3", 2, 3}, {66, "Via4", 3, 4},
                     {125, "TopVia1", 4, 5}, {133, "TopVia2", 5, 6}, {129, "Vmim", 7, 5}};
const int kLabelType = 25;

struct Error { std::string why; };

int metalIndex(int gds) {
    for (int i = 0; i < kNM; ++i)
        if (kMetals[i].gds == gds) return i;
    return -1;
}

// ---- the markers: convex polygons in database units, tested exactly in doubles ----
struct Octagon {
    std::vector<Pt> v;
    bool contains(double x, double y) const {
        bool in = false;
        for (size_t i = 0, j = v.size() - 1; i < v.size(); j = i++) {
            double xi = v[i].x, yi = v[i].y, xj = v[j].x, yj = v[j].y;
            if ((yi > y) != (yj > y) && x < (xj - xi) * (y - yi) / (yj - yi) + xi) in = !in;
        }
        return in;
    }
    // The side nearest to (x, y): its index.
    size_t nearestSide(double x, double y) const {
        size_t best = 0;
        double bd = 1e300;
        for (size_t i = 0; i < v.size(); ++i) {
            const Pt &a = v[i], &b = v[(i + 1) % v.size()];
            double dx = b.x - a.x, dy = b.y - a.y, t = ((x - a.x) * dx + (y - a.y) * dy) / (dx * dx + dy * dy);
            t = std::max(0.0, std::min(1.0, t));
            double ex = a.x + t * dx - x, ey = a.y + t * dy - y, d = ex * ex + ey * ey;
            if (d < bd) { bd = d; best = i; }
        }
        return best;
    }
    double sideAngle(size_t i) const {          // direction of side i, degrees in [0, 180)
        const Pt &a = v[i], &b = v[(i + 1) % v.size()];
        double t = std::atan2(double(b.y - a.y), double(b.x - a.x)) * 180 / M_PI;
        return std::fmod(t + 360.0, 180.0);
    }
};

std::vector<Pt> clean(std::vector<Pt> p) {     // no repeated and no collinear points
    bool changed = true;
    while (changed && p.size() >= 3) {
        changed = false;
        for (size_t i = 0; i < p.size() && p.size() >= 3; ++i) {
            const Pt &a = p[(i + p.size() - 1) % p.size()], &b = p[i], &c = p[(i + 1) % p.size()];
            __int128 cr = (__int128)(b.x - a.x) * (c.y - b.y) - (__int128)(b.y - a.y) * (c.x - b.x);
            if ((b.x == a.x && b.y == a.y) || cr == 0) { p.erase(p.begin() + i); changed = true; break; }
        }
    }
    return p;
}

bool convex(const std::vector<Pt> &p) {
    int sign = 0;
    for (size_t i = 0; i < p.size(); ++i) {
        const Pt &a = p[i], &b = p[(i + 1) % p.size()], &c = p[(i + 2) % p.size()];
        __int128 cr = (__int128)(b.x - a.x) * (c.y - b.y) - (__int128)(b.y - a.y) * (c.x - b.x);
        int s = cr > 0 ? 1 : cr < 0 ? -1 : 0;
        if (s && sign && s != sign) return false;
        if (s) sign = s;
    }
    return true;
}

Octagon marker(const coil::Flat &f, int dt, const char *what) {
    std::vector<const coil::Shape *> found;
    for (const auto &s : f.shapes)
        if (s.layer == 230 && s.datatype == dt) found.push_back(&s);
    if (found.empty()) throw Error{std::string("no marker 230/") + std::to_string(dt) + " (" + what + ")"};
    if (found.size() > 1)
        throw Error{std::to_string(found.size()) + " polygons on marker 230/" + std::to_string(dt) + " (" + what + "), one expected"};
    Octagon o{clean(found[0]->pts)};
    if (o.v.size() != 8 || !convex(o.v))
        throw Error{std::string("marker 230/") + std::to_string(dt) + " is not a convex octagon (" +
                    std::to_string(o.v.size()) + " corners)"};
    return o;
}

// Horizontal chord of a convex polygon at height y: [xl, xr], false when y misses it.
bool chord(const Octagon &o, double y, double &xl, double &xr) {
    xl = 1e300; xr = -1e300;
    for (size_t i = 0; i < o.v.size(); ++i) {
        const Pt &a = o.v[i], &b = o.v[(i + 1) % o.v.size()];
        double ya = a.y, yb = b.y;
        if (y < std::min(ya, yb) || y > std::max(ya, yb)) continue;
        if (ya == yb) { xl = std::min({xl, double(a.x), double(b.x)}); xr = std::max({xr, double(a.x), double(b.x)}); continue; }
        double x = a.x + (b.x - a.x) * (y - ya) / (yb - ya);
        xl = std::min(xl, x); xr = std::max(xr, x);
    }
    return xl <= xr;
}

// The Manhattan staircase inscribed in a convex marker, one slab every `step`.
PSet staircase(const Octagon &o, int step) {
    int64_t y0 = o.v[0].y, y1 = o.v[0].y;
    for (const auto &p : o.v) { y0 = std::min(y0, p.y); y1 = std::max(y1, p.y); }
    PSet s;
    int64_t runY = 0, runL = 0, runR = 0;
    bool run = false;
    for (int64_t y = y0; y < y1; y += step) {
        int64_t yt = std::min(y1, y + step);
        double al, ar, bl, br;
        if (!chord(o, y, al, ar) || !chord(o, yt, bl, br)) continue;
        int64_t l = (int64_t)std::ceil(std::max(al, bl) - 1e-9), r = (int64_t)std::floor(std::min(ar, br) + 1e-9);
        if (run && (l != runL || r != runR)) { s.insert(Rect(runL, runY, runR, y)); run = false; }
        if (l >= r) continue;
        if (!run) { run = true; runY = y; runL = l; runR = r; }
        if (yt == y1) s.insert(Rect(runL, runY, runR, yt)), run = false;
    }
    return s;
}

// ---- a small grid index of polygons' boxes for point look-ups ----
struct Index {
    int64_t cell;
    std::unordered_map<int64_t, std::vector<int>> buckets;
    static int64_t key(int64_t i, int64_t j) { return (i << 32) ^ (j & 0xffffffff); }
    void add(const Rect &r, int id) {
        for (int64_t i = bp::xl(r) / cell - 1; i <= bp::xh(r) / cell + 1; ++i)
            for (int64_t j = bp::yl(r) / cell - 1; j <= bp::yh(r) / cell + 1; ++j) buckets[key(i, j)].push_back(id);
    }
    const std::vector<int> *at(int64_t x, int64_t y) const {
        auto it = buckets.find(key(x / cell, y / cell));
        return it == buckets.end() ? nullptr : &it->second;
    }
};

struct Node { int layer; Poly poly; Rect box; };

struct UnionFind {
    std::vector<int> p;
    explicit UnionFind(size_t n) : p(n) { std::iota(p.begin(), p.end(), 0); }
    int find(int a) { while (p[a] != a) a = p[a] = p[p[a]]; return a; }
};

// Every maximal axis-parallel rectangle inside a Manhattan polygon.
std::vector<Rect> maximalRects(const Poly &poly) {
    PSet one;
    one.insert(poly);
    std::vector<Rect> rs;
    one.get_rectangles(rs);
    bool swap = false;
    {
        std::set<int> xs, ys;
        for (const auto &r : rs) { xs.insert(bp::xl(r)); xs.insert(bp::xh(r)); ys.insert(bp::yl(r)); ys.insert(bp::yh(r)); }
        swap = ys.size() > xs.size();       // cost grows with rows squared: fewer rows
    }
    if (swap)
        for (auto &r : rs) r = Rect(bp::yl(r), bp::xl(r), bp::yh(r), bp::xh(r));
    std::vector<int> xs, ys;
    for (const auto &r : rs) { xs.push_back(bp::xl(r)); xs.push_back(bp::xh(r)); ys.push_back(bp::yl(r)); ys.push_back(bp::yh(r)); }
    std::sort(xs.begin(), xs.end()); xs.erase(std::unique(xs.begin(), xs.end()), xs.end());
    std::sort(ys.begin(), ys.end()); ys.erase(std::unique(ys.begin(), ys.end()), ys.end());
    size_t nx = xs.size() - 1, ny = ys.size() - 1;
    std::vector<uint8_t> fill(nx * ny, 0);
    auto ix = [&](int v) { return size_t(std::lower_bound(xs.begin(), xs.end(), v) - xs.begin()); };
    auto iy = [&](int v) { return size_t(std::lower_bound(ys.begin(), ys.end(), v) - ys.begin()); };
    for (const auto &r : rs)
        for (size_t j = iy(bp::yl(r)); j < iy(bp::yh(r)); ++j)
            for (size_t i = ix(bp::xl(r)); i < ix(bp::xh(r)); ++i) fill[j * nx + i] = 1;
    std::vector<int> pre((nx + 1) * ny, 0);           // filled cells of row j left of column i
    for (size_t j = 0; j < ny; ++j)
        for (size_t i = 0; i < nx; ++i) pre[j * (nx + 1) + i + 1] = pre[j * (nx + 1) + i] + fill[j * nx + i];
    auto full = [&](size_t j, size_t a, size_t b) { return pre[j * (nx + 1) + b + 1] - pre[j * (nx + 1) + a] == int(b - a + 1); };
    std::vector<Rect> out;
    std::vector<uint8_t> m(nx);
    for (size_t j0 = 0; j0 < ny; ++j0) {
        std::fill(m.begin(), m.end(), 1);
        for (size_t j1 = j0; j1 < ny; ++j1) {
            bool any = false;
            for (size_t i = 0; i < nx; ++i) { m[i] &= fill[j1 * nx + i]; any = any || m[i]; }
            if (!any) break;
            for (size_t a = 0; a < nx;) {
                if (!m[a]) { ++a; continue; }
                size_t b = a;
                while (b + 1 < nx && m[b + 1]) ++b;
                bool down = j0 > 0 && full(j0 - 1, a, b), up = j1 + 1 < ny && full(j1 + 1, a, b);
                if (!down && !up) {
                    Rect r(xs[a], ys[j0], xs[b + 1], ys[j1 + 1]);
                    if (swap) r = Rect(ys[j0], xs[a], ys[j1 + 1], xs[b + 1]);
                    out.push_back(r);
                }
                a = b + 1;
            }
        }
    }
    return out;
}

struct Checker {
    const coil::Flat &f;
    double um;                      // one database unit in um
    std::vector<std::string> breaches;
    int sizePieces = 0, runs = 0, nets = 0;

    std::string xy(double x, double y) const {
        char b[96];
        snprintf(b, sizeof b, "(%.3f, %.3f)", x * um, y * um);
        return b;
    }
    std::string box(const Rect &r) const { return xy(bp::xl(r), bp::yl(r)) + "-" + xy(bp::xh(r), bp::yh(r)); }

    void run() {
        Octagon in0 = marker(f, 0, "the coil's inner footprint");
        Octagon in1 = marker(f, 1, "the outer edge of the innermost turn");
        for (const auto &p : in0.v)
            if (!in1.contains(p.x, p.y)) throw Error{"marker 230/0 does not lie inside 230/1"};
        int step = std::max(1, (int)std::lround(kStairUm / um));
        PSet inside = staircase(in1, step);
        Rect lim;
        bp::extents(lim, inside);

        // Conductor shapes near 230/1, merged a layer at a time.
        std::vector<PSet> metal(kNM);
        std::map<int, std::vector<Rect>> vias;
        for (const auto &s : f.shapes) {
            if (s.datatype != 0 || !coil::isConductor(s.layer)) continue;
            std::vector<Pt> p = clean(s.pts);
            if (p.size() < 4) continue;
            int64_t x0 = p[0].x, x1 = p[0].x, y0 = p[0].y, y1 = p[0].y;
            for (const auto &q : p) { x0 = std::min(x0, q.x); x1 = std::max(x1, q.x); y0 = std::min(y0, q.y); y1 = std::max(y1, q.y); }
            if (x1 < bp::xl(lim) || x0 > bp::xh(lim) || y1 < bp::yl(lim) || y0 > bp::yh(lim)) continue;
            for (size_t i = 0; i < p.size(); ++i) {
                const Pt &a = p[i], &b = p[(i + 1) % p.size()];
                if (a.x != b.x && a.y != b.y)
                    throw Error{"a shape off the axes on layer " + std::to_string(s.layer) + " at " + xy(a.x, a.y) +
                                " um: the rules are read on Manhattan metal"};
            }
            int mi = metalIndex(s.layer);
            if (mi >= 0) {
                std::vector<BPt> bpts;
                for (const auto &q : p) bpts.emplace_back((int)q.x, (int)q.y);
                bp::polygon_90_data<int> pg;
                pg.set(bpts.begin(), bpts.end());
                metal[mi].insert(pg);
            } else {
                vias[s.layer].push_back(Rect((int)x0, (int)y0, (int)x1, (int)y1));
            }
        }

        sizeRule(metal, inside);

        // Nodes: the merged polygons of each layer inside 230/1.
        std::vector<Node> nodes;
        std::vector<Index> index(kNM, Index{std::max<int64_t>(1, std::llround(10.0 / um)), {}});
        for (int l = 0; l < kNM; ++l) {
            PSet in = metal[l] & inside;
            std::vector<Poly> ps;
            in.get(ps);
            for (auto &p : ps) {
                Rect r;
                bp::extents(r, p);
                index[l].add(r, (int)nodes.size());
                nodes.push_back(Node{l, std::move(p), r});
            }
        }
        auto at = [&](int l, int64_t x, int64_t y) {
            const auto *c = index[l].at(x, y);
            if (c)
                for (int id : *c)
                    if (bp::contains(nodes[id].box, BPt((int)x, (int)y), true) &&
                        bp::contains(nodes[id].poly, BPt((int)x, (int)y), true))
                        return id;
            return -1;
        };

        // Edges: via-joined pairs. The cuts joining the same two pieces count as one edge when
        // they lie in one cluster (gaps of at most 2.0 um, a via array); each further cluster
        // closes a loop through the two pieces.
        std::map<std::pair<int, int>, std::vector<Rect>> cuts;       // (lower, upper) -> cuts
        std::map<std::pair<int, int>, int> viaOf;
        for (int v = 0; v < int(sizeof kVias / sizeof kVias[0]); ++v) {
            auto it = vias.find(kVias[v].gds);
            if (it == vias.end()) continue;
            for (const auto &r : it->second) {
                int64_t cx = (int64_t(bp::xl(r)) + bp::xh(r)) / 2, cy = (int64_t(bp::yl(r)) + bp::yh(r)) / 2;
                int a = at(kVias[v].lo, cx, cy), b = at(kVias[v].hi, cx, cy);
                if (a < 0 || b < 0) continue;       // a cut landing on no piece joins nothing
                cuts[{a, b}].push_back(r);
                viaOf[{a, b}] = v;
            }
        }
        UnionFind uf(nodes.size());
        struct Loop { BPt at; int node; std::string what; };
        std::vector<Loop> loops;
        int gap = (int)std::lround(kWideUm / 2 / um);
        for (const auto &e : cuts) {
            PSet grown;
            for (const auto &r : e.second) grown.insert(Rect(bp::xl(r) - gap, bp::yl(r) - gap, bp::xh(r) + gap, bp::yh(r) + gap));
            std::vector<Rect> clusters;                 // one box a cluster
            {
                std::vector<Poly> ps;
                grown.get(ps);
                for (const auto &p : ps) { Rect r; bp::extents(r, p); clusters.push_back(r); }
            }
            const Via &v = kVias[viaOf[e.first]];
            std::string what = std::string(kMetals[v.lo].name) + "-" + v.name + "-" + kMetals[v.hi].name;
            for (size_t k = 0; k < clusters.size(); ++k) {
                int ra = uf.find(e.first.first), rb = uf.find(e.first.second);
                BPt c;
                bp::center(c, clusters[k]);
                if (ra == rb)
                    loops.push_back(Loop{c, e.first.first, what + ": a closed loop through vias"});
                else
                    uf.p[ra] = rb;
            }
        }
        for (size_t n = 0; n < nodes.size(); ++n)
            for (auto h = nodes[n].poly.begin_holes(); h != nodes[n].poly.end_holes(); ++h) {
                BPt p = *h->begin();
                loops.push_back(Loop{p, (int)n, std::string(kMetals[nodes[n].layer].name) + ": a closed ring (a polygon with a hole)"});
            }

        // Net names from the labels on datatype 25 of the metals.
        std::map<int, std::set<std::string>> names;           // root -> labels
        std::map<std::string, std::set<int>> byName;           // label -> roots
        std::set<std::string> seen;
        for (const auto &t : f.texts) {
            int l = metalIndex(t.layer);
            if (t.texttype != kLabelType || l < 0 || l == 7) continue;
            seen.insert(t.text);
            int n = at(l, t.at.x, t.at.y);
            if (n < 0) continue;
            int r = uf.find(n);
            names[r].insert(t.text);
            byName[t.text].insert(r);
        }
        std::set<int> roots;
        for (size_t n = 0; n < nodes.size(); ++n) roots.insert(uf.find((int)n));
        nets = (int)roots.size();
        for (const auto &lp : loops) {
            std::string net = "(no label)";
            auto it = names.find(uf.find(lp.node));
            if (it != names.end()) {
                net.clear();
                for (const auto &s : it->second) net += (net.empty() ? "" : "/") + s;
            }
            breaches.push_back("tree at " + xy(bp::x(lp.at), bp::y(lp.at)) + " um " + lp.what + ", net " + net);
        }

        // Direction: the runs of TP and TN.
        for (const char *net : {"TP", "TN"}) {
            if (!seen.count(net)) throw Error{std::string("label ") + net + " missing (a text on datatype 25 of a metal)"};
            if (!byName.count(net)) throw Error{std::string("label ") + net + " lies on no metal inside the marker 230/1"};
            const auto &rs = byName[net];
            for (size_t n = 0; n < nodes.size(); ++n) {
                if (!rs.count(uf.find((int)n))) continue;
                for (const Rect &r : maximalRects(nodes[n].poly)) direction(r, nodes[n].layer, net, in0);
            }
        }
    }

    void sizeRule(const std::vector<PSet> &metal, const PSet &inside) {
        int sh = (int)std::floor(kWideUm / 2 / um + 1e-9) + 1;    // just over half the width
        double limit = kCellUm / um + 1e-6;
        for (int l = 0; l < kNM; ++l) {
            PSet wide = metal[l];
            bp::shrink(wide, sh);
            bp::bloat(wide, sh);
            wide &= inside;
            std::vector<Poly> pieces;
            wide.get(pieces);
            for (const auto &p : pieces) {
                ++sizePieces;
                Rect r;
                bp::extents(r, p);
                double w = bp::delta(r, bp::HORIZONTAL), h = bp::delta(r, bp::VERTICAL);
                if (w <= limit && h <= limit) continue;
                char b[160];
                snprintf(b, sizeof b, " um %s wide piece %s um, %.3f x %.3f um over %.3f x %.3f um", kMetals[l].name,
                         box(r).c_str(), w * um, h * um, kCellUm, kCellUm);
                breaches.push_back("size at " + xy((bp::xl(r) + double(bp::xh(r))) / 2, (bp::yl(r) + double(bp::yh(r))) / 2) + b);
            }
        }
    }

    void direction(const Rect &r, int layer, const char *net, const Octagon &in0) {
        double w = bp::delta(r, bp::HORIZONTAL), h = bp::delta(r, bp::VERTICAL);
        double lo = std::min(w, h), hi = std::max(w, h);
        if (hi < kRunAspect * lo || hi * um < kRunUm - 1e-9) return;
        double cx = (bp::xl(r) + double(bp::xh(r))) / 2, cy = (bp::yl(r) + double(bp::yh(r))) / 2;
        if (!in0.contains(cx, cy)) return;       // a spine under the innermost turn, or outside
        ++runs;
        double side = in0.sideAngle(in0.nearestSide(cx, cy));
        double normal = std::fmod(side + 90.0, 180.0), axis = w >= h ? 0.0 : 90.0;
        double d = std::fabs(axis - normal);
        d = std::min(d, 180.0 - d);
        if (d <= kAngleDeg) return;
        char b[200];
        snprintf(b, sizeof b, " um %s net %s run %s um along %s; the nearest side of 230/0 runs at %.1f deg, "
                 "so a run there must lie at %.1f deg", kMetals[layer].name, net, box(r).c_str(), w >= h ? "x" : "y",
                 side, normal);
        breaches.push_back("direction at " + xy(cx, cy) + b);
    }
};

}  // namespace

int main(int argc, char **argv) {
    if (argc < 2 || argc > 3) {
        fprintf(stderr, "usage: coilcheck FILE.gds [TOPCELL]\n");
        return 2;
    }
    std::string file = argv[1];
    try {
        coil::Flat flat = coil::readFlat(file, argc > 2 ? argv[2] : "");
        Checker c{flat, flat.dbuMicron, {}};
        c.run();
        for (const auto &b : c.breaches) printf("coilcheck: BREACH %s\n", b.c_str());
        if (!c.breaches.empty()) {
            printf("coilcheck: FAIL %s: %zu breaches\n", file.c_str(), c.breaches.size());
            return 1;
        }
        printf("coilcheck: PASS %s: %d size pieces, %d runs, %d nets checked\n", file.c_str(), c.sizePieces, c.runs, c.nets);
        return 0;
    } catch (const coil::ReadError &e) {
        printf("coilcheck: ERROR %s: %s\n", file.c_str(), e.what());
    } catch (const Error &e) {
        printf("coilcheck: ERROR %s: %s\n", file.c_str(), e.why.c_str());
    } catch (const std::exception &e) {
        printf("coilcheck: ERROR %s: %s\n", file.c_str(), e.what());
    }
    return 2;
}
