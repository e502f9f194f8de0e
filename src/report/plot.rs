//! SVG figures of the reports, drawn with plotters

use anyhow::{Result, anyhow, bail};
use plotters::prelude::*;

const BAR: RGBColor = RGBColor(0x4a, 0x7a, 0xb5);

fn failed<E: std::fmt::Debug>(what: &str) -> impl Fn(E) -> anyhow::Error + '_ {
    move |e| anyhow!("drawing {what}: {e:?}")
}

/// Counts of a histogram as bars, each bin given by its lower edge and `width` wide.
pub fn histogram(title: &str, bins: &[(f64, usize)], width: f64) -> Result<String> {
    let (Some(first), Some(last)) = (bins.first(), bins.last()) else { bail!("{title}: no bins to draw") };
    let (low, high) = (first.0, last.0 + width);
    let most = bins.iter().map(|b| b.1).max().unwrap_or(0).max(1) as f64;
    let mut text = String::new();
    {
        let root = SVGBackend::with_string(&mut text, (640, 300)).into_drawing_area();
        root.fill(&WHITE).map_err(failed(title))?;
        let mut chart = ChartBuilder::on(&root)
            .caption(title, ("sans-serif", 15))
            .margin(10)
            .x_label_area_size(36)
            .y_label_area_size(44)
            .build_cartesian_2d(low..high, 0.0..most * 1.05)
            .map_err(failed(title))?;
        chart
            .configure_mesh()
            .disable_x_mesh()
            .light_line_style(TRANSPARENT)
            .x_desc("error (%)")
            .y_desc("items")
            .y_label_formatter(&|v| format!("{v:.0}"))
            .draw()
            .map_err(failed(title))?;
        chart
            .draw_series(bins.iter().map(|&(start, count)| {
                Rectangle::new([(start + width * 0.05, 0.0), (start + width * 0.95, count as f64)], BAR.filled())
            }))
            .map_err(failed(title))?;
        root.present().map_err(failed(title))?;
    }
    Ok(text)
}

/// One line of a curve plot, with its measured points drawn as dots
pub struct Series {
    pub label: String,
    pub colour: RGBColor,
    pub line: Vec<(f64, f64)>,
    pub points: Vec<(f64, f64)>,
}

/// Failing height against glitch width, the width axis logarithmic, in ps and V.
pub fn curves(title: &str, widths: (f64, f64), top: f64, series: &[Series]) -> Result<String> {
    if series.iter().all(|s| s.line.is_empty() && s.points.is_empty()) {
        bail!("{title}: nothing to draw");
    }
    if !(widths.0 > 0.0 && widths.1 > widths.0 && top > 0.0) {
        bail!("{title}: widths {widths:?} and a top of {top} V give no axes");
    }
    let mut text = String::new();
    {
        let root = SVGBackend::with_string(&mut text, (640, 360)).into_drawing_area();
        root.fill(&WHITE).map_err(failed(title))?;
        let mut chart = ChartBuilder::on(&root)
            .caption(title, ("sans-serif", 15))
            .margin(10)
            .x_label_area_size(36)
            .y_label_area_size(48)
            .build_cartesian_2d((widths.0..widths.1).log_scale(), 0.0..top)
            .map_err(failed(title))?;
        chart
            .configure_mesh()
            .light_line_style(TRANSPARENT)
            .x_desc("glitch width (ps)")
            .y_desc("failing height (V)")
            .x_label_formatter(&|v| format!("{v:.0}"))
            .y_label_formatter(&|v| format!("{v:.1}"))
            .draw()
            .map_err(failed(title))?;
        for one in series {
            let style = one.colour.stroke_width(2);
            let inside: Vec<(f64, f64)> = one.line.iter().copied().filter(|&(w, h)| w >= widths.0 && w <= widths.1 && h <= top).collect();
            let drawn = chart.draw_series(LineSeries::new(inside, style)).map_err(failed(title))?;
            let colour = one.colour;
            drawn.label(one.label.as_str()).legend(move |(x, y)| PathElement::new(vec![(x, y), (x + 18, y)], colour.stroke_width(2)));
            chart
                .draw_series(
                    one.points
                        .iter()
                        .filter(|&&(w, h)| w >= widths.0 && w <= widths.1 && h <= top)
                        .map(|&(w, h)| Circle::new((w, h), 2, colour.filled())),
                )
                .map_err(failed(title))?;
        }
        chart
            .configure_series_labels()
            .position(SeriesLabelPosition::UpperRight)
            .background_style(WHITE.mix(0.8))
            .border_style(BLACK)
            .draw()
            .map_err(failed(title))?;
        root.present().map_err(failed(title))?;
    }
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_histogram_draws_one_bar_a_bin() {
        let text = histogram("errors", &[(-1.0, 2), (0.0, 5), (1.0, 0)], 1.0).unwrap();
        assert!(text.starts_with("<svg"));
        assert!(text.contains("errors"));
        assert_eq!(text.matches("<rect").count() - 1, 3, "a background and three bars");
        assert!(histogram("none", &[], 1.0).is_err());
    }

    #[test]
    fn curves_need_something_to_draw() {
        let line = Series { label: "hd".into(), colour: RED, line: vec![(20.0, 1.5), (2000.0, 0.8)], points: vec![(100.0, 1.0)] };
        let text = curves("A rise", (20.0, 2000.0), 1.8, &[line]).unwrap();
        assert!(text.contains("hd") && text.contains("<circle"));
        let empty = Series { label: "hdll".into(), colour: BLUE, line: vec![], points: vec![] };
        assert!(curves("B", (20.0, 2000.0), 1.8, &[empty]).is_err());
    }
}
