"""Module entry point."""

from pennant.cli import main

raise SystemExit(main())
