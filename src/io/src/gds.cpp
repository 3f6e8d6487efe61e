#include "gds.h"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <stdexcept>

namespace cc {
namespace {

enum Rec : uint8_t {
  HEADER = 0x00, BGNLIB = 0x01, LIBNAME = 0x02, UNITS = 0x03, ENDLIB = 0x04, BGNSTR = 0x05,
  STRNAME = 0x06, ENDSTR = 0x07, BOUNDARY = 0x08, PATH = 0x09, SREF = 0x0A, AREF = 0x0B,
  TEXT = 0x0C, LAYER = 0x0D, DATATYPE = 0x0E, XY = 0x10, ENDEL = 0x11, SNAME = 0x12,
  TEXTTYPE = 0x16, STRING = 0x19, STRANS = 0x1A, MAG = 0x1B, ANGLE = 0x1C
};
enum Type : uint8_t { NODATA = 0, I16 = 2, I32 = 3, R64 = 5, ASCII = 6, BITS = 1 };

// GDS 8-byte real: sign, 7-bit excess-64 base-16 exponent, 56-bit mantissa.
uint64_t to_real8(double v) {
  if (v == 0) return 0;
  uint64_t sign = v < 0 ? 0x8000000000000000ull : 0;
  v = std::fabs(v);
  int exp = 64;
  while (v >= 1) { v /= 16; ++exp; }
  while (v < 1.0 / 16) { v *= 16; --exp; }
  uint64_t mant = uint64_t(std::llround(std::ldexp(v, 56)));
  return sign | (uint64_t(exp) << 56) | mant;
}

double from_real8(uint64_t b) {
  if ((b & 0x00FFFFFFFFFFFFFFull) == 0) return 0;
  int exp = int((b >> 56) & 0x7F) - 64;
  double m = std::ldexp(double(b & 0x00FFFFFFFFFFFFFFull), -56);
  double v = m * std::pow(16.0, exp);
  return (b >> 63) ? -v : v;
}

class Out {
 public:
  explicit Out(std::ofstream& f) : f_(f) {}
  void rec(Rec r, Type t, const std::vector<uint8_t>& data = {}) {
    size_t n = data.size() + 4;
    put16(uint16_t(n));
    f_.put(char(r));
    f_.put(char(t));
    f_.write(reinterpret_cast<const char*>(data.data()), std::streamsize(data.size()));
  }
  void i16(Rec r, std::initializer_list<int> v) {
    std::vector<uint8_t> d;
    for (int x : v) { d.push_back(uint8_t(x >> 8)); d.push_back(uint8_t(x)); }
    rec(r, I16, d);
  }
  void i32(Rec r, const std::vector<int>& v) {
    std::vector<uint8_t> d;
    for (int x : v)
      for (int s = 24; s >= 0; s -= 8) d.push_back(uint8_t(uint32_t(x) >> s));
    rec(r, I32, d);
  }
  void r64(Rec r, std::initializer_list<double> v) {
    std::vector<uint8_t> d;
    for (double x : v) {
      uint64_t b = to_real8(x);
      for (int s = 56; s >= 0; s -= 8) d.push_back(uint8_t(b >> s));
    }
    rec(r, R64, d);
  }
  void str(Rec r, const std::string& s) {
    std::vector<uint8_t> d(s.begin(), s.end());
    if (d.size() % 2) d.push_back(0);
    rec(r, ASCII, d);
  }

 private:
  void put16(uint16_t v) { f_.put(char(v >> 8)); f_.put(char(v & 0xFF)); }
  std::ofstream& f_;
};

const std::vector<int> kDate = {2026, 1, 1, 0, 0, 0};

}  // namespace

void write_gds(const std::string& path, const std::vector<Cell>& cells, const Tech& tech,
               const std::string& libname) {
  const std::string tmp = path + ".tmp";
  {
    std::ofstream f(tmp, std::ios::binary);
    if (!f) throw std::runtime_error("cannot write " + tmp);
    Out o(f);
    o.i16(HEADER, {600});
    std::vector<uint8_t> dd;
    o.i16(BGNLIB, {kDate[0], kDate[1], kDate[2], kDate[3], kDate[4], kDate[5],
                   kDate[0], kDate[1], kDate[2], kDate[3], kDate[4], kDate[5]});
    o.str(LIBNAME, libname);
    o.r64(UNITS, {1.0, tech.dbu() * 1e-6});
    for (const Cell& c : cells) {
      o.i16(BGNSTR, {kDate[0], kDate[1], kDate[2], kDate[3], kDate[4], kDate[5],
                     kDate[0], kDate[1], kDate[2], kDate[3], kDate[4], kDate[5]});
      o.str(STRNAME, c.name);
      for (const auto& [name, region] : c.layers) {
        GdsLayer l = tech.layer(name);
        for (const Box& b : region.boxes()) {
          o.rec(BOUNDARY, NODATA);
          o.i16(LAYER, {l.layer});
          o.i16(DATATYPE, {l.datatype});
          o.i32(XY, {b.x0, b.y0, b.x1, b.y0, b.x1, b.y1, b.x0, b.y1, b.x0, b.y0});
          o.rec(ENDEL, NODATA);
        }
      }
      for (const Label& lb : c.labels) {
        GdsLayer l = tech.layer(lb.layer);
        o.rec(TEXT, NODATA);
        o.i16(LAYER, {l.layer});
        o.i16(TEXTTYPE, {l.datatype});
        o.i32(XY, {lb.at.x, lb.at.y});
        o.str(STRING, lb.text);
        o.rec(ENDEL, NODATA);
      }
      for (const Instance& in : c.instances) {
        o.rec(SREF, NODATA);
        o.str(SNAME, in.cell);
        Orient r = in.trans.orient;
        // GDS applies reflection about x first, then rotation: MY = reflect + 180 degrees.
        bool refl = r == Orient::MX || r == Orient::MY;
        double angle = (r == Orient::MY || r == Orient::R180) ? 180.0 : 0.0;
        if (refl || angle != 0) {
          o.rec(STRANS, BITS, {uint8_t(refl ? 0x80 : 0), 0});
          if (angle != 0) o.r64(ANGLE, {angle});
        }
        o.i32(XY, {in.trans.disp.x, in.trans.disp.y});
        o.rec(ENDEL, NODATA);
      }
      o.rec(ENDSTR, NODATA);
    }
    o.rec(ENDLIB, NODATA);
    if (!f) throw std::runtime_error("write failed: " + tmp);
  }
  if (std::rename(tmp.c_str(), path.c_str()) != 0) {
    std::remove(tmp.c_str());
    throw std::runtime_error("cannot rename " + tmp + " to " + path);
  }
}

std::vector<Cell> read_gds(const std::string& path, const Tech& tech) {
  std::ifstream f(path, std::ios::binary);
  if (!f) throw std::runtime_error("cannot read " + path);
  std::map<std::pair<int, int>, std::string> names;
  for (const auto& [n, l] : tech.layers()) names[{l.layer, l.datatype}] = n;
  auto lname = [&](int l, int d) {
    auto it = names.find({l, d});
    return it != names.end() ? it->second : std::to_string(l) + "/" + std::to_string(d);
  };
  std::vector<Cell> cells;
  Cell* cur = nullptr;
  Rec elem = ENDEL;
  int layer = 0, dt = 0;
  bool refl = false;
  double angle = 0, uu_per_db = 1;
  std::vector<int> xy;
  std::string text, sname;
  std::vector<uint8_t> d;
  while (true) {
    uint8_t h[4];
    if (!f.read(reinterpret_cast<char*>(h), 4)) throw std::runtime_error(path + ": truncated GDS");
    size_t n = (size_t(h[0]) << 8 | h[1]);
    if (n < 4) throw std::runtime_error(path + ": bad GDS record");
    d.resize(n - 4);
    if (n > 4 && !f.read(reinterpret_cast<char*>(d.data()), std::streamsize(n - 4)))
      throw std::runtime_error(path + ": truncated GDS");
    Rec r = Rec(h[2]);
    auto i16 = [&](size_t k) { return int(int16_t(uint16_t(d[2 * k] << 8 | d[2 * k + 1]))); };
    auto str = [&] { std::string s(d.begin(), d.end()); while (!s.empty() && s.back() == 0) s.pop_back(); return s; };
    switch (r) {
      case UNITS: {
        uint64_t b = 0;
        for (int k = 0; k < 8; ++k) b = b << 8 | d[k];
        uu_per_db = from_real8(b);
        (void)uu_per_db;
        break;
      }
      case BGNSTR: cells.emplace_back(); cur = &cells.back(); break;
      case STRNAME: if (cur) cur->name = str(); break;
      case BOUNDARY: case TEXT: case SREF: case PATH: case AREF:
        elem = r; xy.clear(); refl = false; angle = 0; break;
      case LAYER: layer = i16(0); break;
      case DATATYPE: case TEXTTYPE: dt = i16(0); break;
      case SNAME: sname = str(); break;
      case STRING: text = str(); break;
      case STRANS: refl = (d[0] & 0x80) != 0; break;
      case ANGLE: {
        uint64_t b = 0;
        for (int k = 0; k < 8; ++k) b = b << 8 | d[k];
        angle = from_real8(b);
        break;
      }
      case XY:
        xy.clear();
        for (size_t k = 0; k + 3 < d.size(); k += 4)
          xy.push_back(int(uint32_t(d[k]) << 24 | uint32_t(d[k + 1]) << 16 | uint32_t(d[k + 2]) << 8 | d[k + 3]));
        break;
      case ENDEL:
        if (!cur) break;
        if (elem == BOUNDARY) {
          // Manhattan polygons only: slice into boxes by their bounding rectangle when rectangular.
          int x0 = xy[0], y0 = xy[1], x1 = xy[0], y1 = xy[1];
          for (size_t k = 0; k + 1 < xy.size(); k += 2) {
            x0 = std::min(x0, xy[k]); x1 = std::max(x1, xy[k]);
            y0 = std::min(y0, xy[k + 1]); y1 = std::max(y1, xy[k + 1]);
          }
          if (xy.size() != 10) throw std::runtime_error(path + ": non-rectangular boundary in " + cur->name);
          cur->on(lname(layer, dt)).add(Box(x0, y0, x1, y1));
        } else if (elem == TEXT) {
          cur->labels.push_back({lname(layer, dt), text, {xy[0], xy[1]}});
        } else if (elem == SREF) {
          Orient o = Orient::R0;
          bool rot = std::fabs(angle - 180) < 1e-9;
          if (refl && rot) o = Orient::MY;
          else if (refl) o = Orient::MX;
          else if (rot) o = Orient::R180;
          cur->instances.push_back({sname, {o, {xy[0], xy[1]}}});
        } else {
          throw std::runtime_error(path + ": PATH/AREF not supported (cell " + cur->name + ")");
        }
        break;
      case ENDSTR: cur = nullptr; break;
      case ENDLIB: return cells;
      default: break;
    }
  }
}

}  // namespace cc
