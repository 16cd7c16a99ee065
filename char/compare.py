def write_report(path, figures, kit_figures, specs, areas, command):
    raise NotImplementedError
