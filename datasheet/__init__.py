"""rustle datasheet"""
