import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import seq_netlist as sn  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "seq_netlist")


def case(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def built(verilog=None):
    kit = sn.read_kit_cells(case("kit.spice"))
    components = sn.read_def_components(case("6_final.def"))
    return sn.build(verilog or case("6_final.v"), kit, components)


def instance(lines, name):
    found = [ln.split() for ln in lines if ln.split()[0] == name]
    if len(found) != 1:
        raise AssertionError(f"{name}: {len(found)} lines")
    return found[0]


class Build(unittest.TestCase):
    def test_kit_port_order_and_supplies(self):
        lines, _ = built()
        # inv_1: A VGND VNB VPB VPWR Y
        self.assertEqual(instance(lines, "X_07_")[1:], ["state_1", "VSSD", "VSSD", "VDDD", "VDDD", "AZ",
                                                        "sky130_fd_sc_hd__inv_1"])
        # dfrtp_1: CLK D RESET_B VGND VNB VPB VPWR Q, on the subcircuit's ports
        self.assertEqual(instance(lines, "Xstate_1__DFF_PN0_")[1:4], ["CLK", "net1", "RST_N"])

    def test_unconnected_pin_gets_its_own_node(self):
        lines, _ = built()
        conb = instance(lines, "Xen_q1__DFF_PN0__2")
        self.assertEqual(conb[5], "net1")           # HI
        self.assertTrue(conb[6].startswith("nc_"))  # LO, left open by the flow

    def test_assign_between_ports_is_a_source(self):
        lines, _ = built()
        # azi = az: two ports, so a 0 V source joins them
        self.assertEqual(instance(lines, "Valias_1")[1:], ["AZI", "AZ", "0"])

    def test_assign_names_the_node_after_the_port(self):
        v = case("6_final.v").replace(".Y(chk));", ".Y(net9));").replace("assign azi = az;",
                                                                       "assign azi = az;\n assign chk = net9;")
        lines, _ = built(v)
        self.assertEqual(instance(lines, "X_08_")[6], "CHK")

    def test_physical_cells_kept_only_with_devices(self):
        lines, cells = built()
        self.assertEqual(instance(lines, "XDECAP_1")[1:], ["VSSD", "VSSD", "VDDD", "VDDD",
                                                           "sky130_fd_sc_hd__decap_3"])
        self.assertNotIn("sky130_fd_sc_hd__fill_1", cells)
        self.assertNotIn("sky130_fd_sc_hd__tapvpwrvgnd_1", cells)
        self.assertEqual(sum(cells.values()), 5)
        self.assertEqual(cells["sky130_fd_sc_hd__inv_1"], 2)

    def test_unknown_cell_fails(self):
        v = case("6_final.v").replace("sky130_fd_sc_hd__inv_1 _08_", "sky130_fd_sc_hd__inv_9 _08_")
        with self.assertRaises(sn.NetlistError):
            built(v)

    def test_unknown_pin_fails(self):
        v = case("6_final.v").replace(".Y(chk)", ".Z(chk)")
        with self.assertRaises(sn.NetlistError):
            built(v)

    def test_wrong_ports_fail(self):
        v = case("6_final.v").replace("    thr);", "    thr,\n    extra);")
        with self.assertRaises(sn.NetlistError):
            built(v)

    def test_constant_on_a_pin_fails(self):
        v = case("6_final.v").replace(".D(net1)", ".D(1'b1)")
        with self.assertRaises(sn.NetlistError):
            built(v)

    def test_missing_file_fails(self):
        with self.assertRaises(sn.NetlistError):
            sn.read_text(os.path.join(tempfile.mkdtemp(), "6_final.v"))


class Committed(unittest.TestCase):
    def test_cell_list_read_back(self):
        lines, cells = built()
        text = "\n".join(["* header", ".subckt gempix_seq A B", *lines, ".ends gempix_seq"])
        self.assertEqual(sn.committed_cells(text), cells)

    def test_empty_file_fails(self):
        with self.assertRaises(sn.NetlistError):
            sn.committed_cells("* nothing here\n")


if __name__ == "__main__":
    unittest.main()
