"""Icarus Verilog runs the cell's Verilog model on a stimulus; its sampled outputs are the
reference for the extracted-netlist simulation."""
from __future__ import annotations

from pathlib import Path

from ..corners import FUNCTION
from .common import ToolError, run


def reference(model: Path, top: str, inputs: list[str], outputs: list[str],
              vectors: list[tuple[int, ...]], work: Path) -> list[dict[str, str]]:
    """Output values ('0', '1', 'x') sampled at the end of each vector's period."""
    period_ps = round(FUNCTION["period_ns"] * 1000)
    sample_ps = period_ps - round(FUNCTION["step_ps"]) * 5
    mem = work / "vectors.mem"
    mem.write_text("\n".join("".join(map(str, v)) for v in vectors) + "\n")
    n = len(inputs)
    conns = ", ".join([f".{p}(v[{n - 1 - i}])" for i, p in enumerate(inputs)] +
                      [f".{o}({o})" for o in outputs])
    outs = " ".join("%b" for _ in outputs)
    tb = work / "tb.v"
    tb.write_text(f"""`timescale 1ps / 1ps
module tb;
  reg [{n - 1}:0] mem [0:{len(vectors) - 1}];
  reg [{n - 1}:0] v;
  wire {", ".join(outputs)};
  integer k, f;
  {top} dut ({conns});
  initial begin
    $readmemb("{mem.name}", mem);
    f = $fopen("verilog.out", "w");
    for (k = 0; k < {len(vectors)}; k = k + 1) begin
      v = mem[k];
      #{sample_ps} $fdisplay(f, "{outs}", {", ".join(outputs)});
      #{period_ps - sample_ps};
    end
    $fclose(f);
    $finish;
  end
endmodule
""")
    run(["iverilog", "-gspecify", "-o", "tb.vvp", tb.name, str(model.resolve())], work, work / "iverilog.log")
    run(["vvp", "-n", "tb.vvp"], work, work / "vvp.log")
    rows = (work / "verilog.out").read_text().split("\n")
    samples = [dict(zip(outputs, r.split())) for r in rows if r.strip()]
    if len(samples) != len(vectors):
        raise ToolError(f"Icarus gave {len(samples)} samples for {len(vectors)} vectors; see {work}")
    return samples
