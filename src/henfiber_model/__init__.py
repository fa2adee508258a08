"""Link model of the henfiber-rx receiver, with parameters from its own corner runs."""
