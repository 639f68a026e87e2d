#include "tables/decks.hpp"

#include <cstdio>
#include <sstream>
#include <utility>

#include "tables/curves.hpp"

namespace tables {

namespace {

std::string number(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

void write_header(std::ostringstream& deck, const std::string& title, const Corner& corner,
                  const std::string& model) {
    deck << "* " << title << ", corner " << corner.name << "\n"
         << ".include " << model << "\n"
         << ".temp " << number(corner.temp) << "\n"
         << ".param vdd=" << number(corner.vdd) << "\n\n";
}

}  // namespace

std::string corner_header(const Corner& corner, const std::string& model) {
    std::ostringstream deck;
    deck << "* corner " << corner.name << "\n"
         << ".include " << model << "\n"
         << ".temp " << number(corner.temp) << "\n"
         << ".param vdd=" << number(corner.vdd) << "\n"
         << ".param rfactor=" << number(corner.rfactor) << "\n"
         << ".param cfactor=" << number(corner.cfactor) << "\n"
         << ".param cwire=" << number(corner.cwire) << "\n"
         << ".param vtsigma=" << number(corner.vtsigma) << "\n";
    return deck.str();
}

const std::vector<Arrangement>& arrangements() {
    static const std::vector<Arrangement> list = {
        {"n1", false, 1}, {"n2", false, 2}, {"p1", true, 1}, {"p2", true, 2}};
    return list;
}

std::string device_dc_file(const std::string& flavour) { return "devices_" + flavour + "_dc.dat"; }
std::string device_ac_file(const std::string& flavour) { return "devices_" + flavour + "_ac.dat"; }

std::string cgg_vector(const Arrangement& arrangement, size_t point) {
    return "cgg_" + std::string(arrangement.tag) + "_" + std::to_string(point);
}

std::string device_deck(const Corner& corner, const std::string& model, const std::string& flavour) {
    std::ostringstream deck;
    write_header(deck, "pll_tables device sweep " + flavour, corner, model);
    double vds = corner.vdd / 2;
    std::vector<double> grid = bias_grid(corner.vdd, table_step);

    // The pMOS gates mirror the swept nMOS gate below ground, so one DC sweep covers both
    deck << "Vgn gn 0 0\n"
         << "Egp gp 0 gn 0 -1\n\n";

    std::string dc_vectors, ac_lets, ac_vectors;
    for (const auto& arrangement : arrangements()) {
        std::string tag = arrangement.tag;
        std::string type = std::string(arrangement.pmos ? "pmos_" : "nmos_") + flavour;
        std::string size = " " + type + " l=20n nfin=" + number(device_fins) + "\n";
        double sign = arrangement.pmos ? -1 : 1;

        auto device = [&](const std::string& name, const std::string& drain, const std::string& gate) {
            if (arrangement.series == 1) {
                deck << "N" << name << " " << drain << " " << gate << " 0 0" << size;
            } else {
                deck << "N" << name << "a " << drain << " " << gate << " x" << name << " 0" << size;
                deck << "N" << name << "b x" << name << " " << gate << " 0 0" << size;
            }
        };

        // Three drain biases for Id and gds
        deck << "* " << type << (arrangement.series > 1 ? ", two in series" : "") << "\n";
        const std::pair<const char*, double> drains[] = {{"d", vds}, {"l", vds - vds_step}, {"u", vds + vds_step}};
        for (const auto& drain : drains) {
            std::string name = std::string(drain.first) + "_" + tag;
            deck << "V" << name << " " << name << " 0 " << number(sign * drain.second) << "\n";
            device(name, name, arrangement.pmos ? "gp" : "gn");
            dc_vectors += " i(v" + name + ")";
        }

        // One copy for each table row, gate driven by an AC source for Cgg
        deck << "Vc_" << tag << " c_" << tag << " 0 " << number(sign * vds) << "\n";
        for (size_t k = 0; k < grid.size(); ++k) {
            std::string name = tag + "_" + std::to_string(k);
            deck << "Vg_" << name << " g_" << name << " 0 dc " << number(sign * grid[k]) << " ac 1\n";
            device("c_" + name, "c_" + tag, "g_" + name);
            ac_lets += "let " + cgg_vector(arrangement, k) + " = imag(i(vg_" + name + "))\n";
            ac_vectors += " " + cgg_vector(arrangement, k);
        }
        deck << "\n";
    }

    deck << ".control\n"
         << "set wr_singlescale\n"
         << "set wr_vecnames\n"
         << "dc vgn " << number(-2 * sweep_step) << " " << number(corner.vdd + 2.5 * sweep_step) << " "
         << number(sweep_step) << "\n"
         << "wrdata " << device_dc_file(flavour) << dc_vectors << "\n"
         << "ac lin 1 " << number(cgg_frequency) << " " << number(cgg_frequency) << "\n"
         << ac_lets
         << "wrdata " << device_ac_file(flavour) << ac_vectors << "\n"
         << "quit\n"
         << ".endc\n"
         << ".end\n";
    return deck.str();
}

const std::vector<int>& inverter_fins() {
    static const std::vector<int> list = {1, 2, 4, 8};
    return list;
}

const std::vector<double>& inverter_loads() {
    static const std::vector<double> list = {0.5e-15, 1e-15, 2e-15, 5e-15, 10e-15, 20e-15};
    return list;
}

std::string inverter_tag(int fins, size_t load) { return "f" + std::to_string(fins) + "c" + std::to_string(load); }

std::string inverter_file(const std::string& flavour) { return "inverter_" + flavour + ".dat"; }

std::string inverter_deck(const Corner& corner, const std::string& model, const std::string& flavour) {
    std::ostringstream deck;
    write_header(deck, "pll_tables inverter delay " + flavour, corner, model);

    // Trap integration stalls on this deck at ff and 0 C, with the step collapsing long after
    // the edges have settled, so we use gear here.
    deck << ".option method=gear\n\n";

    double width = second_edge - 2 * input_edge;
    deck << "Vdd vdd 0 {vdd}\n"
         << "Vin src 0 pulse(0 {vdd} " << number(input_edge) << " " << number(input_edge) << " "
         << number(input_edge) << " " << number(width) << " " << number(4 * inverter_stop) << ")\n\n";

    // Two inverters of the same size shape the edge that reaches the one under test
    std::string vectors;
    for (int fins : inverter_fins()) {
        for (size_t load = 0; load < inverter_loads().size(); ++load) {
            std::string tag = inverter_tag(fins, load);
            std::string size = " l=20n nfin=" + std::to_string(fins) + "\n";
            const std::string nodes[] = {"src", "a_" + tag, "in_" + tag, "out_" + tag};
            deck << "* " << fins << " fins into " << number(inverter_loads()[load] * 1e15) << " fF\n";
            for (int stage = 0; stage < 3; ++stage) {
                std::string name = tag + "_" + std::to_string(stage);
                deck << "Np" << name << " " << nodes[stage + 1] << " " << nodes[stage] << " vdd vdd pmos_" << flavour
                     << size;
                deck << "Nn" << name << " " << nodes[stage + 1] << " " << nodes[stage] << " 0 0 nmos_" << flavour
                     << size;
            }
            deck << "Cl_" << tag << " out_" << tag << " 0 " << number(inverter_loads()[load]) << "\n\n";
            vectors += " v(in_" + tag + ") v(out_" + tag + ")";
        }
    }

    deck << ".control\n"
         << "set wr_singlescale\n"
         << "set wr_vecnames\n"
         << "tran 0.1p " << number(inverter_stop) << " 0 0.5p\n"
         << "wrdata " << inverter_file(flavour) << vectors << "\n"
         << "quit\n"
         << ".endc\n"
         << ".end\n";
    return deck.str();
}

}  // namespace tables
