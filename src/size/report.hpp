// ======================================================================
// report.hpp
// Sizing CSV rows, progress lines and the tuned CDL
// ======================================================================
#pragma once

#include <string>
#include <utility>
#include <vector>

#include "netlist/cdl.hpp"
#include "size/search.hpp"

namespace decalsize::size {

// Figures reported in each row beside the objective: column and key
using Reported = std::vector<std::pair<std::string, std::string>>;

std::string csv_header(const std::vector<GroupRange>& groups, const Reported& reported);

std::string csv_row(const std::vector<GroupRange>& groups, const Reported& reported, const Plan& plan,
                    const Step& step);

// One line a step: index, sizes, verdict, objective, worst delay, area
std::string progress_line(const std::vector<GroupRange>& groups, const Plan& plan, const Step& step);

// The cell at the result's sizes, its header naming the start's sizes
// and the command that tuned it
netlist::Cell tuned_cell(const netlist::Cell& start, const std::vector<GroupRange>& groups, const Point& start_point,
                         const Point& result, const std::string& command, const std::string& outcome);

}  // namespace decalsize::size
