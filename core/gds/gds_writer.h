// GDSII stream writer of apstep's own (no gdstk, no KLayout): HEADER, BGNLIB,
// LIBNAME, UNITS (1 nm database unit, 1 um user unit), one structure per Cell
// in Layout::cells order with BOUNDARY records for rects and polygons, TEXT
// records for labels (the kit's pin/text datatypes are chosen by the caller),
// SREF / AREF for CellRef, ENDLIB. Real numbers use the GDSII excess-64 format.
#pragma once

#include <ostream>
#include <stdexcept>
#include <string>

#include "geom/layout.h"

namespace apstep::gds {

struct GdsError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// Writes the layout; throws GdsError when a name is not a legal GDS string
// (empty, longer than 32 characters for cells) or a reference names an
// undefined cell or one defined after its user.
void write(const Layout& layout, std::ostream& out);
// Writes to a file via a temporary name and rename, so a crash never leaves a
// half-written GDS at `path`. Throws GdsError naming the path on I/O failure.
void write_file(const Layout& layout, const std::string& path);

// GDSII 8-byte real (excess-64, base 16). Exposed for its unit test.
std::string encode_real8(double value);
double decode_real8(const std::string& eight_bytes);

}  // namespace apstep::gds
