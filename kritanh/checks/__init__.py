"""Layout checks that extraction cannot see."""
