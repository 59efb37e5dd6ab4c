"""hopjit plot helpers"""


def finish(figure, axes, output):
    """Grid and legend on one set of axes, then write the figure."""
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")
