"""Write a small ngspice ASCII raw file for the posts' tests (no simulation)."""


def write_raw(path, plotname, scale, vectors, title="test"):
    """One real plot in ngspice's ASCII raw format; scale is (name, type, values),
    vectors {name: values} of type notype."""
    names = [scale] + [(name, "notype", values) for name, values in vectors.items()]
    points = len(names[0][2])
    lines = [f"Title: {title}", "Date: today", f"Plotname: {plotname}", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{k}\t{name}\t{kind}" for k, (name, kind, _) in enumerate(names)]
    lines.append("Values:")
    for i in range(points):
        lines.append(f" {i}\t{names[0][2][i]:.12e}")
        lines += [f"\t{values[i]:.12e}" for _, _, values in names[1:]]
        lines.append("")
    path.write_text("\n".join(lines) + "\n")
