// ============================================================================
// plot_columns.hpp   whitespace-separated numeric column reader
// ============================================================================
#pragma once

#include <string>
#include <vector>

namespace plot {

// One row per non-blank line. Lines starting with '#' are skipped. Every
// field must be a complete number and every row must have the same count of
// at least minimum_columns, else the read fails and error says where.
struct Table {
    std::vector<std::vector<double>> rows;
    size_t columns() const { return rows.empty() ? 0 : rows.front().size(); }
    std::vector<double> column(size_t index) const;
};

bool read_columns(const std::string& path, size_t minimum_columns, Table& table,
                  std::string& error);

}  // namespace plot
