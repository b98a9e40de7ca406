// ============================================================================
// plot_columns.cpp   whitespace-separated numeric column reader
// ============================================================================
#include "plot_columns.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace plot {

std::vector<double> Table::column(size_t index) const
{
    std::vector<double> values;
    values.reserve(rows.size());
    for (const auto& row : rows) values.push_back(index < row.size() ? row[index] : NAN);
    return values;
}

bool read_columns(const std::string& path, size_t minimum_columns, Table& table,
                  std::string& error)
{
    table.rows.clear();
    std::ifstream input(path);
    if (!input) {
        error = "cannot open " + path;
        return false;
    }

    std::string line;
    size_t      line_number = 0;
    while (std::getline(input, line)) {
        ++line_number;
        size_t first = line.find_first_not_of(" \t\r");
        if (first == std::string::npos || line[first] == '#') continue;

        std::istringstream fields(line);
        std::string        field;
        std::vector<double> row;
        while (fields >> field) {
            errno = 0;
            char*  end   = nullptr;
            double value = std::strtod(field.c_str(), &end);
            if (errno != 0 || end == field.c_str() || *end != '\0' || !std::isfinite(value)) {
                error = path + ":" + std::to_string(line_number) + ": not a number '" + field + "'";
                return false;
            }
            row.push_back(value);
        }
        if (row.size() < minimum_columns) {
            error = path + ":" + std::to_string(line_number) + ": " + std::to_string(row.size())
                  + " columns, need " + std::to_string(minimum_columns);
            return false;
        }
        if (!table.rows.empty() && row.size() != table.columns()) {
            error = path + ":" + std::to_string(line_number) + ": column count changes";
            return false;
        }
        table.rows.push_back(std::move(row));
    }
    if (table.rows.empty()) {
        error = path + ": no data";
        return false;
    }
    return true;
}

}  // namespace plot
