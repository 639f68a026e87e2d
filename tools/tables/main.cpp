#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "tables/curves.hpp"
#include "tables/decks.hpp"
#include "tables/limits.hpp"
#include "tables/ngspice.hpp"

namespace {

using Columns = std::map<std::string, std::vector<double>>;

const std::vector<double>& column(const Columns& columns, const std::string& name, const std::string& file) {
    auto found = columns.find(name);
    if (found == columns.end()) throw std::runtime_error(file + ": no column " + name);
    return found->second;
}

std::vector<double> magnitude(const std::vector<double>& values) {
    std::vector<double> result(values.size());
    for (size_t i = 0; i < values.size(); ++i) result[i] = std::fabs(values[i]);
    return result;
}

std::string format(const char* pattern, double value) {
    char text[64];
    std::snprintf(text, sizeof text, pattern, value);
    return text;
}

std::string corner_line(const tables::Corner& corner, const std::string& model) {
    return "# corner " + corner.name + " (process " + corner.process + "), vdd " + format("%.3f", corner.vdd) +
           " V, temp " + format("%g", corner.temp) + " C, model " + model;
}

void write_file(const std::string& path, const std::string& text) {
    std::ofstream file(path);
    file << text;
    file.close();
    if (!file) throw std::runtime_error("cannot write " + path);
}

// Old output is removed first, so a run that writes nothing cannot pass on stale data
void run_fresh(const std::string& folder, const std::string& deck, const std::vector<std::string>& outputs) {
    for (const auto& path : outputs) std::filesystem::remove(path);
    tables::run_ngspice(folder, deck);
}

void device_tables(const tables::Corner& corner, const std::string& model, const std::string& folder,
                   const std::string& flavour) {
    std::string deck = "devices_" + flavour + ".sp";
    std::string dc_path = folder + "/" + tables::device_dc_file(flavour);
    std::string ac_path = folder + "/" + tables::device_ac_file(flavour);
    write_file(folder + "/" + deck, tables::device_deck(corner, model, flavour));
    run_fresh(folder, deck, {dc_path, ac_path});

    Columns dc = tables::read_wrdata(dc_path);
    Columns ac = tables::read_wrdata(ac_path, 1);
    std::vector<double> grid = tables::bias_grid(corner.vdd, tables::table_step);

    for (const auto& arrangement : tables::arrangements()) {
        std::string tag = arrangement.tag;

        tables::SweepData sweep;
        sweep.bias = column(dc, "v-sweep", dc_path);
        sweep.current = magnitude(column(dc, "i(vd_" + tag + ")", dc_path));
        sweep.lower = magnitude(column(dc, "i(vl_" + tag + ")", dc_path));
        sweep.upper = magnitude(column(dc, "i(vu_" + tag + ")", dc_path));
        sweep.delta = tables::vds_step;

        std::vector<double> cgg;
        for (size_t k = 0; k < grid.size(); ++k) {
            double current = column(ac, tables::cgg_vector(arrangement, k), ac_path).at(0);
            cgg.push_back(tables::gate_capacitance(current, tables::cgg_frequency));
        }

        auto rows = tables::device_rows(sweep, cgg, tables::device_fins, grid);

        std::string device = std::string(arrangement.pmos ? "pmos_" : "nmos_") + flavour;
        std::string name = "gmid_" + device + (arrangement.series > 1 ? "_stack2" : "") + ".txt";
        std::string text = corner_line(corner, model) + "\n";
        text += "# " + device + ", L 20 nm" + (arrangement.series > 1 ? ", two in series" : "") + ", |Vds| " +
                format("%.4f", corner.vdd / 2) + " V, per fin of a " + format("%g", tables::device_fins) +
                "-fin device, gds from +-" + format("%g", tables::vds_step * 1e3) +
                " mV of Vds, Cgg of all gates at " + format("%g", tables::cgg_frequency * 1e-9) + " GHz\n";
        text += "vgs_V id_uA gm_uS gm_id_per_V gds_uS cgg_aF\n";
        for (const auto& row : rows) {
            text += format("%.3f", row.vgs) + " " + format("%.5g", row.id * 1e6) + " " + format("%.5g", row.gm * 1e6) +
                    " " + format("%.4g", row.gm_id) + " " + format("%.5g", row.gds * 1e6) + " " +
                    format("%.4g", row.cgg * 1e18) + "\n";
        }
        write_file(folder + "/" + name, text);
        std::cout << "wrote " << folder << "/" << name << "\n";
    }
}

void inverter_table(const tables::Corner& corner, const std::string& model, const std::string& folder,
                    const std::string& flavour) {
    std::string deck = "inverter_" + flavour + ".sp";
    std::string path = folder + "/" + tables::inverter_file(flavour);
    write_file(folder + "/" + deck, tables::inverter_deck(corner, model, flavour));
    run_fresh(folder, deck, {path});

    Columns data = tables::read_wrdata(path);
    const auto& time = column(data, "time", path);

    std::string text = corner_line(corner, model) + "\n";
    text += "# inverter of " + flavour + " nmos and pmos with equal fins, L 20 nm, driven by an equal inverter, " +
            "delay between 50 % points, tp = (tpHL + tpLH) / 2\n";
    text += "fins load_fF tphl_ps tplh_ps tp_ps\n";
    for (int fins : tables::inverter_fins()) {
        for (size_t load = 0; load < tables::inverter_loads().size(); ++load) {
            std::string tag = tables::inverter_tag(fins, load);
            tables::InverterDelay delay;
            try {
                delay = tables::inverter_delay(time, column(data, "v(in_" + tag + ")", path),
                                               column(data, "v(out_" + tag + ")", path), corner.vdd,
                                               tables::second_edge);
            } catch (const std::exception& error) {
                throw std::runtime_error(path + ": " + tag + ": " + error.what());
            }
            text += std::to_string(fins) + " " + format("%g", tables::inverter_loads()[load] * 1e15) + " " +
                    format("%.4g", delay.fall * 1e12) + " " + format("%.4g", delay.rise * 1e12) + " " +
                    format("%.4g", delay.average() * 1e12) + "\n";
        }
    }
    std::string name = "inverter_delay_" + flavour + ".txt";
    write_file(folder + "/" + name, text);
    std::cout << "wrote " << folder << "/" << name << "\n";
}

int usage() {
    std::cerr << "usage: pll_tables --limits FILE --corner NAME --out FOLDER [--header-only]\n";
    return 2;
}

}  // namespace

int main(int argc, char** argv) {
    std::string limits, corner_name, folder;
    bool header_only = false;
    for (int i = 1; i < argc; ++i) {
        std::string option = argv[i];
        if (option == "--header-only") {
            header_only = true;
            continue;
        }
        if (i + 1 >= argc) return usage();
        if (option == "--limits")
            limits = argv[++i];
        else if (option == "--corner")
            corner_name = argv[++i];
        else if (option == "--out")
            folder = argv[++i];
        else
            return usage();
    }
    if (limits.empty() || corner_name.empty() || folder.empty()) return usage();

    try {
        tables::Corner corner = tables::load_corner(limits, corner_name);

        const char* pdk_root = std::getenv("PDK_ROOT");
        if (!pdk_root || !*pdk_root) throw std::runtime_error("PDK_ROOT is not set");
        std::string model = tables::model_card(pdk_root, corner.process);
        std::string osdi = std::string(pdk_root) + "/asap7/models/osdi/bsimcmg.osdi";
        for (const auto& path : {model, osdi})
            if (!std::filesystem::is_regular_file(path)) throw std::runtime_error("missing " + path);

        std::filesystem::create_directories(folder);
        tables::write_spiceinit(folder, osdi);

        // header and start-up file alone, for the development decks
        if (header_only) {
            write_file(folder + "/header.sp", tables::corner_header(corner, model));
            return 0;
        }

        for (const char* flavour : {"lvt", "rvt", "slvt"}) device_tables(corner, model, folder, flavour);
        for (const char* flavour : {"rvt", "lvt"}) inverter_table(corner, model, folder, flavour);
    } catch (const std::exception& error) {
        std::cerr << "pll_tables: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
