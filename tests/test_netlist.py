import pytest

from wellsized import netlist

MODULE = """module top (a, y, z);
  input [1:0] a;
  output y;
  output z;
  wire \\n1 , n2;
  t_nand u1 (.A(a[0]), .B(a[1]), .Y(\\n1 ));
  t_inv u2 (.A(\\n1 ), .Y(y));
  assign z = y;
endmodule
"""


def test_module_is_read():
    module = netlist.read(MODULE)
    assert module.name == "top"
    assert module.ports == ["a", "y", "z"]
    assert [(item.kind, item.names, item.bits) for item in module.declarations] == [
        ("input", ("a",), (1, 0)), ("output", ("y",), None), ("output", ("z",), None),
        ("wire", ("\\n1", "n2"), None)]
    assert [(item.master, item.name) for item in module.instances] == [("t_nand", "u1"), ("t_inv", "u2")]
    assert {pin: net for pin, (net, _, _) in module.instances[0].pins.items()} == {
        "A": "a[0]", "B": "a[1]", "Y": "\\n1"}
    assert [(item.target, item.source) for item in module.assigns] == [("z", "y")]
    start, end = module.assigns[0].span
    assert MODULE[start:end] == "assign z = y;"


@pytest.mark.parametrize("old, new, message", [
    ("  input [1:0] a;", "  input [1:] a;", "cannot read the declaration"),
    ("  assign z = y;", "  assign z;", "cannot read the assign"),
    ("  assign z = y;", "  assign = y;", "cannot read the assign"),
    ("  assign z = y;", "  module inner (q);", "a module begins inside module top"),
    ("  t_inv u2", "  t_inv u1", "two instances named u1"),
    ("endmodule\n", "", "0 modules"),
    ("endmodule\n", "endmodule\nwire w;\n", "text outside the module"),
])
def test_unreadable_module_fails(old, new, message):
    assert old in MODULE
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.read(MODULE.replace(old, new))
