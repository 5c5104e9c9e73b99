// gdsread.hpp: the GDS of the coil's banks, read through libgdsii and flattened for coilcheck.
// The record stream is walked once first (checkRecords): libgdsii crashes on some malformed
// records, cuts names and strings at 32 characters and misreads STRANS (no reflection), so the
// walk rejects what it can't read and keeps every name, text string and reference transform
// whole, in the order libgdsii stores them.
#pragma once
#include <cstdint>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace coil {

struct Pt { int64_t x, y; };

// A read that can't go on: coilcheck prints it as ERROR and exits 2.
struct ReadError : std::runtime_error { using std::runtime_error::runtime_error; };

struct Shape { int layer, datatype; std::vector<Pt> pts; };           // closed, no repeated last point
struct Text { int layer, texttype; std::string text; Pt at; };

// The flattened top cell, in database units.
struct Flat {
    double dbuMicron = 0;              // one database unit in um
    std::string top;
    std::vector<Shape> shapes;         // BOUNDARY and PATH (paths turned into boundaries)
    std::vector<Text> texts;
};

// Layers whose shapes must stay Manhattan under references (metal, MIM, vias): a reference
// with another angle or a magnification on a cell holding any of them is an error.
bool isConductor(int layer);

// Reads FILE and flattens TOP (or the one unreferenced cell). Throws ReadError.
Flat readFlat(const std::string &file, const std::string &top);

}  // namespace coil
